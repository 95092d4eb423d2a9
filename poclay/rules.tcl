# Rule values the generators draw with, in um

namespace eval poclay::rules {
    variable grid 0.005

    # Magic's sg13g2 device generators round w and l to 10 nm
    variable device_grid 0.01

    # Magic's sg13_lv_nmos with topc 1 botc 0 viagate 0, measured from its lower-left
    variable gate_to_contact 0.19
    variable diff_end 0.15
    variable diff_bottom 0.18
    variable strip_width 0.26
    variable strip_inset 0.07
    variable gate_pad_bottom 0.32
    variable gate_pad_top 0.48

    variable active_space 0.40
    variable metal_space 0.40
    variable via_margin 0.05

    variable gate_track 0.50
    variable drain_track 1.00
    variable source_track 2.00

    variable ring_width 0.60
    variable ring_contact 0.30
}

proc poclay::rules::finger_pitch {l} {
    variable gate_to_contact
    expr {$l + 2 * $gate_to_contact}
}

proc poclay::rules::unit_width {l nf} {
    variable diff_end
    expr {$nf * [finger_pitch $l] + 2 * $diff_end}
}

proc poclay::rules::gate_pad_width {l} {
    expr {max(0.26, $l - 0.04)}
}
