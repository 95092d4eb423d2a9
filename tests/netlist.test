# Netlist writer
package require poclay

proc read_case {name} {
    set channel [open [file join $::poclay_root tests cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

test netlist-small {two devices give the expected subcircuit} -body {
    set placement [poclay::new_placement small {D G S B}]
    poclay::add_device placement XM1 sg13_lv_nmos 0 0 {D G S B} {w 2.5 l 0.13 nf 2}
    poclay::add_device placement XM2 sg13_lv_nmos 3 0 {D B B B} {w 2 l 0.5 nf 4}
    poclay::netlist $placement
} -result [read_case netlist_small.spice]

test netlist-cc-pair {cc_pair at its default size} -body {
    poclay::netlist [poclay::cc_pair_place cc_pair {}]
} -result [read_case cc_pair.spice]

test netlist-cc-pair-total-width {each device totals units times nf times w} -body {
    set total 0.0
    foreach device [dict get [poclay::cc_pair_place p {w 2.5 nf 4 units 4}] devices] {
        if {[lindex [dict get $device nets] 1] eq "G1"} {
            set params [dict get $device params]
            set total [expr {$total + [dict get $params w] * [dict get $params nf]}]
        }
    }
    set total
} -result 40.0

test netlist-format {widths print without trailing zeros} -body {
    list [poclay::format_um 10.0] [poclay::format_um 0.13] [poclay::format_um 2.5] [poclay::format_um 0.0005]
} -result {10u 0.13u 2.5u 0.0005u}

test netlist-unknown-model {a model without a line format fails} -body {
    set placement [poclay::new_placement odd {A B}]
    poclay::add_device placement XR1 rppd 0 0 {A B} {w 1 l 2}
    poclay::netlist $placement
} -returnCodes error -result {netlist: no line format for model 'rppd'}

test netlist-label-not-port {a label that is not a port fails} -body {
    set placement [poclay::new_placement odd {A B}]
    poclay::add_label placement C m1 0 0
} -returnCodes error -result {odd: label 'C' is not a port}
