# Substrate tap ring around a box: tap diffusion, a contact row and Metal1, tied to VSS

namespace eval poclay {}

# x0 y0 x1 y1 is the inner edge of the ring
proc poclay::add_tap_ring {placementVar x0 y0 x1 y1 width} {
    upvar 1 $placementVar placement
    set inset [expr {($width - $poclay::rules::ring_contact) / 2.0}]
    set outer [list [expr {$x0 - $width}] [expr {$y0 - $width}] [expr {$x1 + $width}] [expr {$y1 + $width}]]
    lassign $outer ox0 oy0 ox1 oy1

    foreach layer {psd m1} {
        add_shape placement $layer $ox0 $oy0 $ox1 $y0
        add_shape placement $layer $ox0 $y1 $ox1 $oy1
        add_shape placement $layer $ox0 $y0 $x0 $y1
        add_shape placement $layer $x1 $y0 $ox1 $y1
    }

    set cx0 [expr {$ox0 + $inset}]
    set cy0 [expr {$oy0 + $inset}]
    set cx1 [expr {$ox1 - $inset}]
    set cy1 [expr {$oy1 - $inset}]
    set contact $poclay::rules::ring_contact
    add_shape placement psc $cx0 $cy0 $cx1 [expr {$cy0 + $contact}]
    add_shape placement psc $cx0 [expr {$cy1 - $contact}] $cx1 $cy1
    add_shape placement psc $cx0 $cy0 [expr {$cx0 + $contact}] $cy1
    add_shape placement psc [expr {$cx1 - $contact}] $cy0 $cx1 $cy1
    return $outer
}
