#!/usr/bin/env tclsh
# poclay test runner: tclsh tests/run.tcl [test folder] [misses file]
package require tcltest 2

set root [file dirname [file dirname [file normalize [info script]]]]
set folder [expr {[llength $argv] > 0 ? [file normalize [lindex $argv 0]] : [file join $root tests]}]
set misses_file [expr {[llength $argv] > 1 ? [file normalize [lindex $argv 1]] : [file join $folder misses]}]
lappend auto_path $root
set ::poclay_root $root

# listed misses: one case name and its reason per line
set misses [dict create]
if {[file exists $misses_file]} {
    set channel [open $misses_file]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            puts "tests/misses: a line without a reason: $line"
            exit 1
        }
        dict set misses $name $reason
    }
    close $channel
}

tcltest::configure -verbose {body error} -singleproc 1
set results [dict create]

# each case is judged on its own, so a listed miss can be told apart
proc test {name args} {
    upvar #0 results results
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list ::tcltest::test $name {*}$args]
    if {[dict exists $results $name]} {
        puts "test name used twice: $name"
        exit 1
    }
    dict set results $name [expr {$::tcltest::numTests(Failed) > $before ? "failed" : "passed"}]
}

foreach file [lsort [glob -nocomplain -directory $folder *.test]] {
    if {[catch {source $file} message]} {
        puts "[file tail $file] could not be run: $message"
        dict set results [file tail $file] failed
    }
}

set passed 0
set failed 0
set bad 0
dict for {name result} $results {
    if {[dict exists $misses $name]} {
        if {$result eq "failed"} {
            puts "listed miss: $name ([dict get $misses $name])"
            incr failed
        } else {
            puts "listed miss passes, mend tests/misses: $name"
            incr passed
            incr bad
        }
    } elseif {$result eq "failed"} {
        incr failed
        incr bad
    } else {
        incr passed
    }
}
foreach name [dict keys $misses] {
    if {![dict exists $results $name]} {
        puts "listed miss was not run: $name"
        incr bad
    }
}
if {[dict size $results] == 0} {
    puts "no test was run"
    incr bad
}
puts "$passed passed, $failed failed"
exit [expr {$bad ? 1 : 0}]
