# pair_dc reads a planted gate offset with its size and sign, on the generated netlists
package require poclay
source [file join $::poclay_root tests support.tcl]

proc run_pair_dc {plants} {
    global env
    set dir [scratch_dir bench_pair_dc]
    foreach {cell params} {cc_pair {w 5 l 0.13 nf 2 units 2} cc_pair_long {w 2 l 0.5 nf 2 units 2}} {
        poclay::write_netlist [poclay::cc_pair_place $cell $params] [file join $dir $cell.spice]
    }
    set channel [open [file join $::poclay_root benches pair_dc.sp]]
    set bench [split [read $channel] \n]
    close $channel

    # the planted source sits between the bench's gate node and the cell's G1
    set lines [list [lindex $bench 0] \
        ".lib $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt" \
        ".param vdd = 1.2" ".temp 27" ".include cc_pair.spice" ".include cc_pair_long.spice"]
    foreach line [lrange $bench 1 end] {
        foreach {instance node volts} $plants {
            if {[string match "$instance *" $line]} {
                set line [string map [list " $node " " ${node}_plant "] $line]
                lappend lines "Vplant_$instance ${node}_plant $node $volts"
            }
        }
        lappend lines $line
    }
    set channel [open [file join $dir pair_dc.sp] w]
    puts $channel [join $lines \n]
    close $channel
    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $dir

    set env(PDK) ihp-sg13g2
    set env(OMP_NUM_THREADS) 1
    set output [exec sh -c "cd $dir && ngspice -b pair_dc.sp 2>&1"]
    set figures {}
    foreach name {offset_signed_mv offset_long_signed_mv} {
        if {![regexp -line "^$name = (\\S+)" $output -> value]} {
            error "pair_dc printed no $name"
        }
        lappend figures [format %.2f $value]
    }
    return $figures
}

test bench-pair-dc-plant {2 mV on cc_pair's G1 and -1 mV on cc_pair_long's G1 read as -2 and +1} -body {
    run_pair_dc {Xshort g1s 2m Xlong g1l -1m}
} -result {-2.00 1.00}

test bench-pair-dc-plant-g2 {the same plant on G2 reads with the other sign} -body {
    run_pair_dc {Xshort g2s 2m}
} -result {2.00 0.00}
