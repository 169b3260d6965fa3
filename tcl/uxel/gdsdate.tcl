# ============================================================================
# gdsdate.tcl: GDS records: dates zeroed, labels listed, boxes added
# ============================================================================

# Plain Tcl. A file that is not GDS, or is cut short, fails.

# ---- Records ---------------------------------------------------------------

# The file's records up to ENDLIB as a list of {type record}, and what follows
# ENDLIB (padding) as the last element
proc uxel::gds_records {path} {
    set f [open $path rb]
    set data [read $f]
    close $f
    set n [string length $data]
    if {$n < 4} { uxel::fail "$path is no GDS file: $n bytes" }
    set records {}
    set pos 0
    set seen_end 0
    while {$pos < $n} {
        if {$pos + 4 > $n} { uxel::fail "$path: record header cut at byte $pos" }
        binary scan $data @${pos}SuSu len type
        if {$pos == 0 && $type != 0x0002} { uxel::fail "$path is no GDS file: first record is not HEADER" }
        if {$len < 4 || $pos + $len > $n} {
            uxel::fail "$path: bad record length $len at byte $pos"
        }
        lappend records [list $type [string range $data $pos [expr {$pos + $len - 1}]]]
        incr pos $len
        if {$type == 0x0400} { set seen_end 1; break }
    }
    if {!$seen_end} { uxel::fail "$path: no ENDLIB record" }
    lappend records [string range $data $pos end]
    return $records
}

# ---- Dates -----------------------------------------------------------------

# Magic stamps the time of writing into BGNLIB and BGNSTR; zeroed, a rebuild of
# the same layout gives the same bytes
proc uxel::gds_nodate {path} {
    set records [uxel::gds_records $path]
    set out ""
    foreach item [lrange $records 0 end-1] {
        lassign $item type rec
        if {($type == 0x0102 || $type == 0x0502) && [string length $rec] == 28} {
            set rec [string range $rec 0 3][binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]
        }
        append out $rec
    }
    append out [lindex $records end]
    set f [open $path wb]
    puts -nonewline $f $out
    close $f
}

# ---- Labels ----------------------------------------------------------------

# Every TEXT element as {structure string}, in file order
proc uxel::gds_texts {path} {
    set texts {}
    set struct ""
    set intext 0
    foreach item [lrange [uxel::gds_records $path] 0 end-1] {
        lassign $item type rec
        # STRNAME, ENDSTR, TEXT, ENDEL, STRING
        switch -- [format 0x%04X $type] {
            0x0606 { set struct [string trimright [string range $rec 4 end] "\0"] }
            0x0700 { set struct "" }
            0x0C00 { set intext 1 }
            0x1100 { set intext 0 }
            0x1906 {
                if {!$intext} { uxel::fail "$path: STRING outside a TEXT element in '$struct'" }
                lappend texts [list $struct [string trimright [string range $rec 4 end] "\0"]]
            }
        }
    }
    return $texts
}

# The library GDS: labels in the top cell only, each a port, every port labelled.
# Device subcells keep no text, else the kit's LVS merges D, S, G into top nets.
proc uxel::check_gds_labels {path top ports} {
    set seen {}
    foreach t [uxel::gds_texts $path] {
        lassign $t struct text
        if {$struct ne $top} {
            uxel::fail "$path: label '$text' in cell '$struct'; only $top may hold labels"
        }
        if {$text ni $ports} {
            uxel::fail "$path: label '$text' in $top is no port ($ports)"
        }
        lappend seen $text
    }
    foreach p $ports {
        if {$p ni $seen} { uxel::fail "$path: port $p has no label in $top" }
    }
}

# ---- Units -----------------------------------------------------------------

# GDS eight-byte real: sign, excess-64 exponent of 16, 56-bit fraction
proc uxel::gds_real {bytes} {
    if {[string length $bytes] != 8} { uxel::fail "GDS real of [string length $bytes] bytes, not 8" }
    binary scan $bytes cu8 b
    set fraction 0
    foreach v [lrange $b 1 end] { set fraction [expr {$fraction * 256 + $v}] }
    set value [expr {$fraction / 2.0**56 * 16.0**(([lindex $b 0] & 0x7F) - 64)}]
    return [expr {[lindex $b 0] & 0x80 ? -$value : $value}]
}

# Database unit in um, from the UNITS record
proc uxel::gds_dbu {path} {
    foreach item [lrange [uxel::gds_records $path] 0 end-1] {
        lassign $item type rec
        if {$type != 0x0305} continue
        if {[string length $rec] != 20} { uxel::fail "$path: UNITS record of [string length $rec] bytes, not 20" }
        set metres [uxel::gds_real [string range $rec 12 19]]
        if {$metres <= 0} { uxel::fail "$path: database unit $metres m is not positive" }
        return [expr {$metres * 1e6}]
    }
    uxel::fail "$path: no UNITS record"
}

# ---- Boxes -----------------------------------------------------------------

# Rectangles {x1 y1 x2 y2} in um, each as a BOUNDARY on LAYER/DATATYPE at the
# end of structure TOP. For layers that Magic cannot paint on their own (pSD
# without P+ Activ).
proc uxel::gds_add_boxes {path top layer datatype boxes} {
    foreach {what v} [list layer $layer datatype $datatype] {
        if {![string is integer -strict $v] || $v < 0 || $v > 255} {
            uxel::fail "GDS $what '$v' is not a whole number from 0 to 255"
        }
    }
    if {[llength $boxes] == 0} { uxel::fail "no boxes to add to $top in $path" }
    set dbu [uxel::gds_dbu $path]
    set elements ""
    foreach box $boxes {
        if {[llength $box] != 4} { uxel::fail "box '$box' is not four numbers" }
        foreach v $box { uxel::check_coord "box coordinate" $v }
        lassign $box x1 y1 x2 y2
        if {$x2 <= $x1 || $y2 <= $y1} { uxel::fail "box '$box' is reversed or empty" }
        set n {}
        foreach v $box {
            set d [expr {$v / $dbu}]
            if {abs($d - round($d)) > 1e-6} {
                uxel::fail "box coordinate $v um is off the [uxel::fmt $dbu] um database unit of $path"
            }
            lappend n [expr {int(round($d))}]
        }
        lassign $n a b c d
        # BOUNDARY, LAYER, DATATYPE, XY (closed), ENDEL
        append elements [binary format SuSu 4 0x0800] \
            [binary format SuSuS 6 0x0D02 $layer] \
            [binary format SuSuS 6 0x0E02 $datatype] \
            [binary format SuSuI10 44 0x1003 [list $a $b $c $b $c $d $a $d $a $b]] \
            [binary format SuSu 4 0x1100]
    }

    set records [uxel::gds_records $path]
    set out ""
    set struct ""
    set found 0
    foreach item [lrange $records 0 end-1] {
        lassign $item type rec
        # STRNAME, ENDSTR
        if {$type == 0x0606} { set struct [string trimright [string range $rec 4 end] "\0"] }
        if {$type == 0x0700} {
            if {$struct eq $top} {
                append out $elements
                incr found
            }
            set struct ""
        }
        append out $rec
    }
    if {$found != 1} { uxel::fail "$path: $found structures named '$top', not one" }
    append out [lindex $records end]
    set f [open $path wb]
    puts -nonewline $f $out
    close $f
}
