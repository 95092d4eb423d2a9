# Shared test helpers: Magic builds and ngspice runs in a scratch folder

proc scratch_dir {name} {
    set dir [file join $::poclay_root build tests $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# runs a cell script through the same entry point as make, into out
proc magic_build {script out} {
    global env
    set rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set env(POCLAY_OUT) $out
    set env(POCLAY_CELL) $script
    try {
        exec magic -dnull -noconsole -rcfile $rc [file join $::poclay_root flow build_cell.tcl] \
            < /dev/null > [file join $out magic.log] 2>@1
    } finally {
        unset env(POCLAY_OUT) env(POCLAY_CELL)
    }
}

proc subckt_ports {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.subckt\s+(\S+)\s+(.*)$} $text -> cell ports]} {
        error "no .subckt line in $path"
    }
    return [list $cell $ports]
}
