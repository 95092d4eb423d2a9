# GDS reader on streams written here
package require poclay
source [file join $::poclay_root tests support.tcl]

proc record {type datatype {body ""}} {
    binary format Sucucua* [expr {4 + [string length $body]}] $type $datatype $body
}

proc gds_string {text} {
    if {[string length $text] % 2} {append text \x00}
    return $text
}

# one structure with one Metal1 text at (1, 2) um
proc small_stream {{with_units 1}} {
    set stream [record 0x00 0x02 [binary format S 600]]
    append stream [record 0x01 0x02 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]]
    append stream [record 0x02 0x06 [gds_string small]]
    if {$with_units} {
        append stream [record 0x03 0x05 [binary format H16H16 3E4189374BC6A7EF 3944B82FA09B5A51]]
    }
    append stream [record 0x05 0x02 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]]
    append stream [record 0x06 0x06 [gds_string top]]
    append stream [record 0x0c 0x00]
    append stream [record 0x0d 0x02 [binary format S 8]]
    append stream [record 0x16 0x02 [binary format S 25]]
    append stream [record 0x10 0x03 [binary format I2 {1000 2000}]]
    append stream [record 0x19 0x06 [gds_string VSS]]
    append stream [record 0x11 0x00]
    append stream [record 0x07 0x00]
    append stream [record 0x04 0x00]
}

proc write_case {name data} {
    set path [file join [scratch_dir gds_$name] $name.gds]
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
    return $path
}

test gds-real8 {eight-byte reals decode} -body {
    list [poclay::gds::real8 [binary format H16 4110000000000000]] \
         [poclay::gds::real8 [binary format H16 C120000000000000]] \
         [format %.3e [poclay::gds::real8 [binary format H16 3E4189374BC6A7EF]]]
} -result {1.0 -2.0 1.000e-03}

test gds-small {a small stream gives its text in um} -body {
    set library [poclay::gds::read [write_case small [small_stream]]]
    list [format %.4f [dict get $library dbu_um]] [poclay::gds::texts $library top]
} -result {0.0010 {{VSS 8 25 1.0 2.0}}}

test gds-missing {a missing file fails} -body {
    poclay::gds::read [file join $::poclay_root build tests no_such.gds]
} -returnCodes error -match glob -result {gds: no file *no_such.gds}

test gds-empty {an empty file fails} -body {
    poclay::gds::read [write_case empty ""]
} -returnCodes error -match glob -result {gds: * is empty}

test gds-garbled {text in place of a stream fails} -body {
    poclay::gds::read [write_case garbled "this is not a layout\n"]
} -returnCodes error -match glob -result {gds: * has an unknown record type 0x69 at byte 0}

test gds-truncated {a stream cut short fails} -body {
    set stream [small_stream]
    poclay::gds::read [write_case truncated [string range $stream 0 end-6]]
} -returnCodes error -match glob -result {gds: * is cut short *}

test gds-no-endlib {a stream without ENDLIB fails} -body {
    set stream [small_stream]
    poclay::gds::read [write_case no_endlib [string range $stream 0 end-4]]
} -returnCodes error -match glob -result {gds: * has no ENDLIB record}

test gds-no-units {a stream without UNITS fails} -body {
    poclay::gds::read [write_case no_units [small_stream 0]]
} -returnCodes error -match glob -result {gds: * has no UNITS record}

test gds-no-structure {asking for a structure that is not there fails} -body {
    poclay::gds::texts [poclay::gds::read [write_case small2 [small_stream]]] other
} -returnCodes error -result {gds: no structure other}
