# cc_pair: common-centroid sg13_lv_nmos pair, ABBA rows with a dummy unit at each end

namespace eval poclay {}

proc poclay::cc_pair_defaults {} {
    dict create w 5 l 0.13 nf 2 units 2 ring_space 0.6
}

# w is per finger, nf fingers per unit, units per device
proc poclay::cc_pair_ranges {} {
    dict create \
        w {device 1 10} \
        l {device 0.13 2} \
        nf {even 2 8} \
        units {even 2 8} \
        ring_space {length 0.5 5}
}

proc poclay::cc_pair_order {units} {
    set order {dummy}
    for {set i 0} {$i < $units / 2} {incr i} {
        lappend order A B B A
    }
    lappend order dummy
}

proc poclay::cc_pair_place {cell params} {
    set params [parameters cc_pair $params]
    dict with params {}
    namespace upvar ::poclay::rules strip_width strip_width via_margin via_margin \
        metal_space space gate_track gate_track drain_track drain_track \
        source_track source_track diff_end diff_end

    set placement [new_placement $cell {D1 D2 G1 G2 S VSS}]
    set pitch [rules::finger_pitch $l]
    set unit_width [rules::unit_width $l $nf]
    set step [expr {$unit_width + $poclay::rules::active_space}]
    set order [cc_pair_order $units]
    set width [expr {[llength $order] * $step - $poclay::rules::active_space}]
    set half [expr {$strip_width / 2.0}]

    # track rows
    set strip_bottom [expr {$poclay::rules::diff_bottom + $poclay::rules::strip_inset}]
    set pad_bottom [expr {$w + $poclay::rules::gate_pad_bottom}]
    set pad_top [expr {$w + $poclay::rules::gate_pad_top}]
    set g1_bottom [expr {$pad_top + $space}]
    set g2_bottom [expr {$g1_bottom + $gate_track + $space}]
    set top [expr {$g2_bottom + $gate_track}]
    set s_top -0.2
    set s_bottom [expr {$s_top - $source_track}]
    set d1_top [expr {$s_bottom - $space}]
    set d2_top [expr {$d1_top - $drain_track - $space}]
    set bottom [expr {$d2_top - $drain_track}]
    set tracks [dict create \
        G1 [list $g1_bottom [expr {$g1_bottom + $gate_track}]] \
        G2 [list $g2_bottom [expr {$g2_bottom + $gate_track}]] \
        S [list $s_bottom $s_top] \
        D1 [list [expr {$d1_top - $drain_track}] $d1_top] \
        D2 [list [expr {$d2_top - $drain_track}] $d2_top]]

    # ring around everything
    set ring_x0 [expr {-$ring_space}]
    set ring_y0 [expr {$bottom - $ring_space}]
    set ring_x1 [expr {$width + $ring_space}]
    set ring_y1 [expr {$top + $ring_space}]
    set ring_mid [expr {$poclay::rules::ring_width / 2.0}]
    set inner_margin [expr {($poclay::rules::ring_width - $poclay::rules::ring_contact) / 4.0}]

    set span [dict create]
    set count [dict create A 0 B 0 dummy 0]
    set index 0
    foreach kind $order {
        set x0 [expr {$index * $step}]
        set number [dict get $count $kind]
        dict incr count $kind
        switch -- $kind {
            A {set name XMA$number; set drain D1; set gate G1}
            B {set name XMB$number; set drain D2; set gate G2}
            dummy {set name XMDUM$number; set drain VSS; set gate VSS}
        }
        set source [expr {$kind eq "dummy" ? "VSS" : "S"}]
        add_device placement $name sg13_lv_nmos $x0 0 [list $drain $gate $source VSS] \
            [dict create w $w l $l nf $nf]

        # gate pads joined by a Metal1 bar, then one riser
        set pad_half [expr {[rules::gate_pad_width $l] / 2.0}]
        set first [expr {$x0 + $diff_end + 0.5 * $pitch}]
        set last [expr {$x0 + $diff_end + ($nf - 0.5) * $pitch}]
        add_shape placement m1 [expr {$first - $pad_half}] $pad_bottom [expr {$last + $pad_half}] $pad_top
        set centre [expr {$x0 + $unit_width / 2.0}]
        if {$kind eq "dummy"} {
            add_shape placement m1 [expr {$centre - $half}] $pad_bottom [expr {$centre + $half}] [expr {$ring_y1 + $ring_mid}]
        } else {
            lassign [dict get $tracks $gate] t0 t1
            add_shape placement m1 [expr {$centre - $half}] $pad_bottom [expr {$centre + $half}] $t1
            add_shape placement via1 [expr {$centre - $half}] [expr {$t0 + $via_margin}] [expr {$centre + $half}] [expr {$t1 - $via_margin}]
            dict lappend span $gate $x0 [expr {$x0 + $unit_width}]
        }

        # contact strips down to their tracks; even strips are sources
        for {set k 0} {$k <= $nf} {incr k} {
            set x [expr {$x0 + $diff_end + $k * $pitch}]
            if {$kind eq "dummy"} {
                add_shape placement m1 [expr {$x - $half}] [expr {$ring_y0 - $ring_mid}] [expr {$x + $half}] $strip_bottom
                continue
            }
            set net [expr {$k % 2 == 0 ? "S" : $drain}]
            lassign [dict get $tracks $net] t0 t1
            add_shape placement m1 [expr {$x - $half}] $t0 [expr {$x + $half}] $strip_bottom
            add_shape placement via1 [expr {$x - $half}] [expr {$t0 + $via_margin}] [expr {$x + $half}] [expr {$t1 - $via_margin}]
        }
        if {$kind ne "dummy"} {
            dict lappend span $drain $x0 [expr {$x0 + $unit_width}]
            dict lappend span S $x0 [expr {$x0 + $unit_width}]
        }
        incr index
    }

    # Metal2 tracks, each labelled at the centre line
    set middle [expr {$width / 2.0}]
    dict for {net range} $tracks {
        lassign $range t0 t1
        set xs [dict get $span $net]
        add_shape placement m2 [tcl::mathfunc::min {*}$xs] $t0 [tcl::mathfunc::max {*}$xs] $t1
        add_label placement $net m2 $middle [expr {($t0 + $t1) / 2.0}]
    }

    add_tap_ring placement $ring_x0 $ring_y0 $ring_x1 $ring_y1 $poclay::rules::ring_width
    add_label placement VSS m1 $middle [expr {$ring_y0 - $inner_margin}]
    return $placement
}
