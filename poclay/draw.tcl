# Drawing a placement in Magic and writing its GDS

namespace eval poclay {}

proc poclay::magic_box {x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
}

proc poclay::draw {placement} {
    set cell [dict get $placement cell]
    load $cell -silent
    select top cell
    erase *

    foreach device [dict get $placement devices] {
        dict with device {}
        magic_box $x $y $x $y
        magic::gencell sg13g2::$model [string tolower $name] \
            w [dict get $params w] l [dict get $params l] nf [dict get $params nf] \
            guard 0 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0 doports 0
    }
    foreach shape [dict get $placement shapes] {
        lassign $shape layer x0 y0 x1 y1
        magic_box $x0 $y0 $x1 $y1
        paint $layer
    }

    # ports in the subcircuit's order
    set ports [dict get $placement ports]
    set labels [lsort -command [list poclay::port_order $ports] [dict get $placement labels]]
    foreach entry $labels {
        lassign $entry port layer x y
        magic_box $x $y $x $y
        label $port c $layer
        select area label
        port make
        select clear
    }
    select top cell
}

proc poclay::port_order {ports a b} {
    expr {[lsearch -exact $ports [lindex $a 0]] - [lsearch -exact $ports [lindex $b 0]]}
}

# Draws a primitive and writes CELL.gds and CELL.spice from one placement
proc poclay::build {primitive cell params} {
    variable gds_dir
    variable spice_dir
    set placement [${primitive}_place $cell $params]
    draw $placement
    file mkdir $gds_dir
    gds write [file join $gds_dir $cell.gds]
    write_netlist $placement [file join $spice_dir $cell.spice]
    return $placement
}
