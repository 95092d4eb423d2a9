test sample-pass {a case that passes} -body {expr {1 + 1}} -result 2
test sample-miss {a case that fails} -body {expr {1 + 1}} -result 3
