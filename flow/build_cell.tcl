# Magic entry point for one cell script (POCLAY_CELL); exits 1 on any error
# Magic itself exits 0 after a script error, so the catch is what fails the build.
if {[catch {
    lappend auto_path [pwd]
    package require poclay
    if {[info exists env(POCLAY_OUT)]} {
        set poclay::gds_dir [file join $env(POCLAY_OUT) gds]
        set poclay::spice_dir [file join $env(POCLAY_OUT) spice]
    }
    source $env(POCLAY_CELL)
} message]} {
    puts stderr "build of $env(POCLAY_CELL) failed: $message"
    exit 1
}
exit 0
