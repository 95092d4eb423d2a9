# SPICE subcircuit written from the placement data

namespace eval poclay {}

proc poclay::format_um {value} {
    set text [format %.4f $value]
    set text [string trimright [string trimright $text 0] .]
    return ${text}u
}

proc poclay::device_line {device} {
    set name [dict get $device name]
    set model [dict get $device model]
    set line "$name [join [dict get $device nets]] $model"
    switch -- $model {
        sg13_lv_nmos - sg13_lv_pmos {
            set params [dict get $device params]
            set fingers [dict get $params nf]
            set total [expr {[dict get $params w] * $fingers}]
            append line " w=[format_um $total] l=[format_um [dict get $params l]] ng=$fingers"
        }
        default {
            error "netlist: no line format for model '$model'"
        }
    }
    return $line
}

proc poclay::netlist {placement} {
    set cell [dict get $placement cell]
    set lines [list "* $cell, written by poclay from its placement" \
                   ".subckt $cell [join [dict get $placement ports]]"]
    foreach device [dict get $placement devices] {
        lappend lines [device_line $device]
    }
    lappend lines ".ends $cell"
    return "[join $lines \n]\n"
}

proc poclay::write_netlist {placement path} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel [netlist $placement]
    close $channel
}
