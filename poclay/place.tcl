# Placement data: what a generator draws and what its netlist is written from

namespace eval poclay {}

proc poclay::snap {value} {
    set grid $poclay::rules::grid
    set text [format %.4f [expr {round($value / $grid) * $grid}]]
    string trimright [string trimright $text 0] .
}

proc poclay::new_placement {cell ports} {
    dict create cell $cell ports $ports devices {} shapes {} labels {}
}

proc poclay::add_shape {placementVar layer x0 y0 x1 y1} {
    upvar 1 $placementVar placement
    set box [list [snap [expr {min($x0, $x1)}]] [snap [expr {min($y0, $y1)}]] \
                 [snap [expr {max($x0, $x1)}]] [snap [expr {max($y0, $y1)}]]]
    dict lappend placement shapes [list $layer {*}$box]
}

# nets are in the model's terminal order (d g s b for a MOSFET)
proc poclay::add_device {placementVar name model x y nets params} {
    upvar 1 $placementVar placement
    dict lappend placement devices [dict create name $name model $model \
        x [snap $x] y [snap $y] nets $nets params $params]
}

proc poclay::add_label {placementVar port layer x y} {
    upvar 1 $placementVar placement
    if {$port ni [dict get $placement ports]} {
        error "[dict get $placement cell]: label '$port' is not a port"
    }
    dict lappend placement labels [list $port $layer [snap $x] [snap $y]]
}

proc poclay::bbox {placement} {
    set boxes {}
    foreach shape [dict get $placement shapes] {
        lappend boxes [lrange $shape 1 4]
    }
    if {![llength $boxes]} {
        error "[dict get $placement cell]: nothing placed"
    }
    lassign [lindex $boxes 0] x0 y0 x1 y1
    foreach box $boxes {
        lassign $box a b c d
        set x0 [expr {min($x0, $a)}]
        set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]
        set y1 [expr {max($y1, $d)}]
    }
    list $x0 $y0 $x1 $y1
}
