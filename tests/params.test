# Generator parameter checks
package require poclay

set legal {w 5 l 0.13 nf 2 units 2 ring_space 0.6}

test params-legal {a legal cc_pair set passes} -body {
    dict get [poclay::parameters cc_pair $legal] w
} -result 5

test params-defaults {defaults fill what a cell leaves out} -body {
    dict get [poclay::parameters cc_pair {w 2}] l
} -result 0.13

test params-unknown {an unknown parameter fails} -body {
    poclay::parameters cc_pair {w 5 width 3}
} -returnCodes error -result {cc_pair: parameter 'width' is unknown}

# one step past each limit, for every parameter
dict for {key range} [poclay::cc_pair_ranges] {
    lassign $range kind low high
    switch -- $kind {
        length {set step $poclay::rules::grid}
        device {set step $poclay::rules::device_grid}
        default {set step 1}
    }
    set below [expr {$step < 1 ? [format %.3f [expr {$low - $step}]] : $low - $step}]
    set above [expr {$step < 1 ? [format %.3f [expr {$high + $step}]] : $high + $step}]

    test params-$key-below "$key one step under $low fails" -body {
        poclay::parameters cc_pair [dict replace $legal $key $below]
    } -returnCodes error -result "cc_pair: parameter '$key' = $below is outside $low to $high"

    test params-$key-above "$key one step over $high fails" -body {
        poclay::parameters cc_pair [dict replace $legal $key $above]
    } -returnCodes error -result "cc_pair: parameter '$key' = $above is outside $low to $high"

    test params-$key-low-edge "$key at $low passes" -body {
        dict get [poclay::parameters cc_pair [dict replace $legal $key $low]] $key
    } -result $low

    test params-$key-high-edge "$key at $high passes" -body {
        dict get [poclay::parameters cc_pair [dict replace $legal $key $high]] $key
    } -result $high

    test params-$key-missing "$key missing fails" -body {
        poclay::check_params cc_pair [poclay::cc_pair_ranges] [dict remove $legal $key]
    } -returnCodes error -result "cc_pair: parameter '$key' is missing"

    test params-$key-garbled "$key given with a unit fails" -body {
        poclay::parameters cc_pair [dict replace $legal $key ${low}um]
    } -returnCodes error -result "cc_pair: parameter '$key' is not a number: '${low}um'"
}

test params-w-off-grid {a width off the 10 nm device grid fails} -body {
    poclay::parameters cc_pair [dict replace $legal w 5.005]
} -returnCodes error -result {cc_pair: parameter 'w' = 5.005 is off the 0.01 um grid}

test params-l-off-grid {a length off the 10 nm device grid fails} -body {
    poclay::parameters cc_pair [dict replace $legal l 0.135]
} -returnCodes error -result {cc_pair: parameter 'l' = 0.135 is off the 0.01 um grid}

test params-l-on-grid {a length on the device grid passes} -body {
    dict get [poclay::parameters cc_pair [dict replace $legal l 0.34]] l
} -result 0.34

test params-ring-space-off-grid {a ring spacing off the grid fails} -body {
    poclay::parameters cc_pair [dict replace $legal ring_space 0.6001]
} -returnCodes error -result {cc_pair: parameter 'ring_space' = 0.6001 is off the 0.005 um grid}

test params-nf-odd {an odd finger count fails} -body {
    poclay::parameters cc_pair [dict replace $legal nf 3]
} -returnCodes error -result {cc_pair: parameter 'nf' = 3 is not even}

test params-units-fraction {a fractional unit count fails} -body {
    poclay::parameters cc_pair [dict replace $legal units 2.5]
} -returnCodes error -result {cc_pair: parameter 'units' = 2.5 is not an integer}

test params-empty {an empty value fails} -body {
    poclay::parameters cc_pair [dict replace $legal w {}]
} -returnCodes error -result {cc_pair: parameter 'w' is not a number: ''}

test params-before-drawing {the placement stops at the check} -body {
    poclay::cc_pair_place bad {w 11}
} -returnCodes error -result {cc_pair: parameter 'w' = 11 is outside 1 to 10}
