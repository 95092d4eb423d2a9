# A small GDSII stream reader: boundaries, boxes, texts and cell references per structure

namespace eval poclay::gds {
    variable names {
        0x00 HEADER 0x01 BGNLIB 0x02 LIBNAME 0x03 UNITS 0x04 ENDLIB 0x05 BGNSTR
        0x06 STRNAME 0x07 ENDSTR 0x08 BOUNDARY 0x09 PATH 0x0a SREF 0x0b AREF
        0x0c TEXT 0x0d LAYER 0x0e DATATYPE 0x0f WIDTH 0x10 XY 0x11 ENDEL
        0x12 SNAME 0x13 COLROW 0x15 NODE 0x16 TEXTTYPE 0x17 PRESENTATION
        0x19 STRING 0x1a STRANS 0x1b MAG 0x1c ANGLE 0x21 PATHTYPE 0x2b PROPATTR
        0x2c PROPVALUE 0x2d BOX 0x2e BOXTYPE 0x26 ELFLAGS 0x2a NODETYPE 0x30 BGNEXTN
        0x31 ENDEXTN 0x20 GENERATIONS 0x22 REFLIBS 0x23 FONTS 0x36 FORMAT 0x37 MASK
        0x38 ENDMASKS 0x1f ATTRTABLE 0x32 PLEX
    }
}

# GDSII eight-byte real: sign, excess-64 base-16 exponent, 56-bit mantissa
proc poclay::gds::real8 {bytes} {
    if {[binary scan $bytes cu8 octets] != 1} {
        error "gds: a real needs eight bytes"
    }
    set first [lindex $octets 0]
    set sign [expr {$first & 0x80 ? -1.0 : 1.0}]
    set exponent [expr {($first & 0x7f) - 64}]
    set mantissa 0
    foreach octet [lrange $octets 1 end] {
        set mantissa [expr {$mantissa * 256 + $octet}]
    }
    set mantissa [expr {$mantissa / pow(2, 56)}]
    expr {$sign * $mantissa * pow(16, $exponent)}
}

proc poclay::gds::read {path} {
    if {![file isfile $path]} {
        error "gds: no file $path"
    }
    set channel [open $path rb]
    set data [::read $channel]
    close $channel
    parse $data $path
}

proc poclay::gds::parse {data {source stream}} {
    variable names
    set size [string length $data]
    set offset 0
    set library [dict create dbu_um {} structures {}]
    set structure {}
    set element {}
    set seen_header 0
    set ended 0
    while {$offset < $size} {
        if {$ended} {
            # padding after ENDLIB is legal
            if {[string trim [string range $data $offset end] \x00] ne ""} {
                error "gds: $source has data after ENDLIB"
            }
            break
        }
        if {$offset + 4 > $size} {
            error "gds: $source is cut short in a record header at byte $offset"
        }
        binary scan $data @${offset}Sucucu length type datatype
        set key [format 0x%02x $type]
        if {![dict exists $names $key]} {
            error "gds: $source has an unknown record type $key at byte $offset"
        }
        set record [dict get $names $key]
        if {!$seen_header && $record ne "HEADER"} {
            error "gds: $source does not start with a HEADER record"
        }
        if {$length < 4 || $length % 2} {
            error "gds: $source has a bad record length $length at byte $offset"
        }
        if {$offset + $length > $size} {
            error "gds: $source is cut short in a record at byte $offset"
        }
        set body [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]]
        switch -- $record {
            HEADER {set seen_header 1}
            UNITS {
                dict set library dbu_um [expr {double([format %.12g [expr {[real8 [string range $body 8 15]] * 1e6}]])}]
            }
            BGNSTR {set structure [dict create name {} boundaries {} texts {} refs {}]}
            STRNAME {dict set structure name [string trimright $body \x00]}
            ENDSTR {
                if {$structure eq ""} {error "gds: $source has ENDSTR outside a structure"}
                dict set library structures [dict get $structure name] $structure
                set structure {}
            }
            BOUNDARY - BOX {set element [dict create kind boundary]}
            PATH {set element [dict create kind path]}
            TEXT {set element [dict create kind text]}
            SREF {set element [dict create kind sref]}
            AREF {set element [dict create kind aref]}
            NODE {set element [dict create kind node]}
            LAYER {dict set element layer [int2 $body]}
            DATATYPE - BOXTYPE - TEXTTYPE {dict set element datatype [int2 $body]}
            WIDTH {binary scan $body I width; dict set element width $width}
            SNAME {dict set element sname [string trimright $body \x00]}
            STRING {dict set element string [string trimright $body \x00]}
            STRANS {binary scan $body Su flags; dict set element reflect [expr {($flags & 0x8000) != 0}]}
            ANGLE {dict set element angle [real8 $body]}
            MAG {dict set element mag [real8 $body]}
            COLROW {binary scan $body SS cols rows; dict set element colrow [list $cols $rows]}
            XY {binary scan $body I* xy; dict set element xy $xy}
            ENDEL {
                if {$structure eq "" || $element eq ""} {
                    error "gds: $source has ENDEL outside an element"
                }
                switch -- [dict get $element kind] {
                    boundary {dict lappend structure boundaries $element}
                    text {dict lappend structure texts $element}
                    sref - aref {dict lappend structure refs $element}
                }
                set element {}
            }
            ENDLIB {set ended 1}
        }
        incr offset $length
    }
    if {!$seen_header} {
        error "gds: $source is empty"
    }
    if {!$ended} {
        error "gds: $source has no ENDLIB record"
    }
    if {[dict get $library dbu_um] eq ""} {
        error "gds: $source has no UNITS record"
    }
    return $library
}

proc poclay::gds::int2 {body} {
    binary scan $body S value
    return $value
}

# Texts of one structure as {string layer datatype x_um y_um}
proc poclay::gds::texts {library cell} {
    if {![dict exists $library structures $cell]} {
        error "gds: no structure $cell"
    }
    set dbu [dict get $library dbu_um]
    set result {}
    foreach text [dict get $library structures $cell texts] {
        lassign [dict get $text xy] x y
        lappend result [list [dict get $text string] [dict get $text layer] \
            [dict get $text datatype] [expr {$x * $dbu}] [expr {$y * $dbu}]]
    }
    return $result
}
