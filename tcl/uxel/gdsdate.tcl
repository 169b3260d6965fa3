# uxel::gds_nodate - set every date in a GDS file to zero, in place, so that a
# rebuild of the same layout gives the same bytes (Magic stamps the time of
# writing into BGNLIB and BGNSTR). Plain Tcl; fails on a file that is not GDS.

proc uxel::gds_nodate {path} {
    set f [open $path rb]
    set data [read $f]
    close $f
    set n [string length $data]
    if {$n < 4} { uxel::fail "$path is no GDS file: $n bytes" }
    set out ""
    set pos 0
    set seen_end 0
    while {$pos < $n} {
        if {$pos + 4 > $n} { uxel::fail "$path: record header cut at byte $pos" }
        binary scan $data @${pos}SuSu len type
        if {$pos == 0 && $type != 0x0002} { uxel::fail "$path is no GDS file: first record is not HEADER" }
        if {$len < 4 || $pos + $len > $n} {
            uxel::fail "$path: bad record length $len at byte $pos"
        }
        set rec [string range $data $pos [expr {$pos + $len - 1}]]
        # BGNLIB (0x0102) and BGNSTR (0x0502) carry 12 two-byte date fields.
        if {($type == 0x0102 || $type == 0x0502) && $len == 28} {
            set rec [string range $rec 0 3][binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]
        }
        append out $rec
        incr pos $len
        if {$type == 0x0400} { set seen_end 1; break }
    }
    if {!$seen_end} { uxel::fail "$path: no ENDLIB record" }
    # Anything after ENDLIB is padding; keep it.
    append out [string range $data $pos end]
    set f [open $path wb]
    puts -nonewline $f $out
    close $f
}
