# Parameter checks shared by every generator

namespace eval poclay {}

# A range entry is {kind min max}: kind is length (on the grid), device
# (a device dimension, on the generators' coarser grid), int or even
proc poclay::check_params {primitive ranges params} {
    foreach key [dict keys $params] {
        if {![dict exists $ranges $key]} {
            error "$primitive: parameter '$key' is unknown"
        }
    }
    dict for {key range} $ranges {
        lassign $range kind low high
        if {![dict exists $params $key]} {
            error "$primitive: parameter '$key' is missing"
        }
        set value [dict get $params $key]
        if {![string is double -strict $value]} {
            error "$primitive: parameter '$key' is not a number: '$value'"
        }
        if {$value < $low || $value > $high} {
            error "$primitive: parameter '$key' = $value is outside $low to $high"
        }
        switch -- $kind {
            length - device {
                set grid [expr {$kind eq "length" ? $::poclay::rules::grid : $::poclay::rules::device_grid}]
                set steps [expr {$value / $grid}]
                if {abs($steps - round($steps)) > 1e-6} {
                    error "$primitive: parameter '$key' = $value is off the $grid um grid"
                }
            }
            int - even {
                if {![string is integer -strict $value]} {
                    error "$primitive: parameter '$key' = $value is not an integer"
                }
                if {$kind eq "even" && $value % 2 != 0} {
                    error "$primitive: parameter '$key' = $value is not even"
                }
            }
            default {
                error "$primitive: range of '$key' has unknown kind '$kind'"
            }
        }
    }
    return $params
}

# Defaults, then the check, as Magic's own generators do
proc poclay::parameters {primitive params} {
    set merged [dict merge [${primitive}_defaults] $params]
    check_params $primitive [${primitive}_ranges] $merged
}
