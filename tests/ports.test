# Ports of the generated netlist against the labels in the written GDS
package require poclay
source [file join $::poclay_root tests support.tcl]

# every cell script, built into a scratch folder
foreach script [lsort [glob -directory [file join $::poclay_root cells] *.tcl]] {
    set cell [file rootname [file tail $script]]
    set out [scratch_dir ports_$cell]
    set built [expr {![catch {magic_build $script $out} message]}]

    test ports-$cell-built "$cell builds" -body {
        if {!$built} {error $message}
        list [file exists $out/gds/$cell.gds] [file exists $out/spice/$cell.spice]
    } -result {1 1}

    test ports-$cell-labels "each port of $cell is labelled once on metal in the top cell" -body {
        lassign [subckt_ports $out/spice/$cell.spice] name ports
        set library [poclay::gds::read $out/gds/$cell.gds]
        set labels {}
        foreach text [poclay::gds::texts $library $cell] {
            lassign $text string layer datatype
            if {[list $layer $datatype] ni [list {8 25} {10 25}]} {
                error "label $string is on $layer/$datatype, not on a metal text layer"
            }
            lappend labels $string
        }
        list $name [lsort $labels] [lsort $ports]
    } -result [list $cell {D1 D2 G1 G2 S VSS} {D1 D2 G1 G2 S VSS}]
}

test ports-placement-positions {labels sit where the placement put them} -body {
    set out [scratch_dir ports_positions]
    magic_build [file join $::poclay_root tests cases cc_pair_small.tcl] $out
    set placement [poclay::cc_pair_place cc_pair_small {w 1 l 0.13 nf 2 units 2}]
    set library [poclay::gds::read $out/gds/cc_pair_small.gds]
    set drawn {}
    foreach text [poclay::gds::texts $library cc_pair_small] {
        lassign $text string layer datatype x y
        lappend drawn [list $string [format %.3f $x] [format %.3f $y]]
    }
    set placed {}
    foreach label [dict get $placement labels] {
        lassign $label port layer x y
        lappend placed [list $port [format %.3f $x] [format %.3f $y]]
    }
    list [llength $drawn] [expr {[lsort $drawn] eq [lsort $placed]}]
} -result {6 1}
