# poclay: layout primitives on IHP SG13G2
package require Tcl 8.6
package provide poclay 0.1

namespace eval poclay {
    variable home [file dirname [file normalize [info script]]]
    variable gds_dir build/gds
    variable spice_dir build/spice
}

foreach part {rules params place netlist gds ring cc_pair} {
    source [file join $poclay::home $part.tcl]
}

# draw.tcl needs Magic, so it is sourced only inside Magic
if {[info commands magic::gencell] ne ""} {
    source [file join $poclay::home draw.tcl]
}
