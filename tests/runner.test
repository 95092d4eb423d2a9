# The runner's handling of listed misses
proc run_runner {folder} {
    set runner [file join $::poclay_root tests run.tcl]
    set status 0
    if {[catch {exec tclsh $runner [file join $::poclay_root tests cases runner $folder]} output options]} {
        set status [lindex [dict get $options -errorcode] end]
    }
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    list $status [lindex $lines end]
}

test runner-listed {a listed miss is reported and does not fail the run} -body {
    run_runner listed
} -result {0 {1 passed, 1 failed}}

test runner-unlisted {a failure that is not listed fails the run} -body {
    run_runner unlisted
} -result {1 {1 passed, 1 failed}}

test runner-stale {a listed case that passes fails the run} -body {
    run_runner stale
} -result {1 {1 passed, 1 failed}}

test runner-empty {a folder with no test fails the run} -body {
    run_runner .
} -result {1 {0 passed, 0 failed}}
