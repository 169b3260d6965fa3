# ============================================================================
# gdsdate.tcl: GDS dates zeroed, GDS labels listed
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
