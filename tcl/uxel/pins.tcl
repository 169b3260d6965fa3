# ============================================================================
# pins.tcl: on-track Via1 access of LEF signal pins
# ============================================================================

namespace eval uxel {
    namespace export lef_read track_pitch pin_check
}

namespace eval uxel::lef {
    # Lengths are counted in 5 nm steps, the layout grid, to keep float error out
    # of the comparisons.
    variable step 0.005

    # Via1 cut edge in um: V1_a of the kit's DRC rules and the cut of the tech
    # LEF's Via1_XX. The Via1 layer of the tech LEF states no WIDTH of its own.
    variable cut 0.19

    variable orients {N FN FS S}

    # parser state
    variable path  ""
    variable toks  {}
    variable lines {}
    variable pos   0
}

# ---- Numbers -----------------------------------------------------------------

# A length in um as a whole number of 5 nm steps; a bad one is reported as the
# LEF's fault unless FAIL names another handler.
proc uxel::lef::steps {value what {fail uxel::lef::garbled}} {
    variable step
    if {![string is double -strict $value]} {
        $fail "$what '$value' is not a number"
    }
    set n [expr {$value / $step}]
    if {abs($n - round($n)) > 1e-6} {
        $fail "$what $value um is off the 5 nm grid"
    }
    return [expr {int(round($n))}]
}

proc uxel::lef::um {n} {
    variable step
    return [uxel::fmt [expr {$n * $step}]]
}

proc uxel::lef::nm {n} {
    variable step
    return [expr {round($n * $step * 1000)}]
}

# ---- LEF reader --------------------------------------------------------------

proc uxel::lef::garbled {msg} {
    variable path
    variable lines
    variable pos
    set where $path
    if {[llength $lines] > 0} {
        set line [lindex $lines [expr {min($pos, [llength $lines]) - 1}]]
        if {$line ne ""} { append where ":$line" }
    }
    return -code error -errorcode {UXEL LEF} "uxel: LEF $where: $msg"
}

proc uxel::lef::tokenize {text} {
    variable toks  {}
    variable lines {}
    variable pos   0
    set number 0
    foreach line [split $text \n] {
        incr number
        foreach t [regexp -all -inline {"[^"]*"|#.*$|;|[^\s;"#]+} $line] {
            if {[string index $t 0] eq "#"} { break }
            lappend toks $t
            lappend lines $number
        }
    }
}

proc uxel::lef::more {} {
    variable toks
    variable pos
    return [expr {$pos < [llength $toks]}]
}

proc uxel::lef::peek {} {
    variable toks
    variable pos
    return [lindex $toks $pos]
}

proc uxel::lef::next {what} {
    variable toks
    variable pos
    if {$pos >= [llength $toks]} { uxel::lef::garbled "file ends inside $what" }
    set t [lindex $toks $pos]
    incr pos
    return $t
}

# The tokens up to the closing semicolon (not included).
proc uxel::lef::statement {what} {
    set out {}
    while 1 {
        set t [uxel::lef::next $what]
        if {$t eq ";"} { return $out }
        lappend out $t
    }
}

# Skip a block that ends with END NAME.
proc uxel::lef::skip_block {kind name} {
    while 1 {
        set t [uxel::lef::next "$kind $name"]
        if {$t eq "END" && [uxel::lef::more] && [uxel::lef::peek] eq $name} {
            uxel::lef::next "$kind $name"
            return
        }
    }
}

proc uxel::lef::port {pin} {
    set layer ""
    set shapes {}
    while 1 {
        set t [uxel::lef::peek]
        if {![uxel::lef::more]} { uxel::lef::garbled "file ends inside a PORT of PIN $pin" }
        switch -- $t {
            END {
                uxel::lef::next "PORT"
                return $shapes
            }
            LAYER {
                set words [uxel::lef::statement "LAYER of PIN $pin"]
                if {[llength $words] < 2} { uxel::lef::garbled "LAYER without a name in PIN $pin" }
                set layer [lindex $words 1]
            }
            RECT {
                set words [lrange [uxel::lef::statement "RECT of PIN $pin"] 1 end]
                if {[lindex $words 0] eq "MASK"} { set words [lrange $words 2 end] }
                if {[llength $words] != 4} {
                    uxel::lef::garbled "RECT of PIN $pin has [llength $words] numbers, not 4: $words"
                }
                if {$layer eq ""} { uxel::lef::garbled "RECT of PIN $pin before any LAYER" }
                set box {}
                foreach v $words { lappend box [uxel::lef::steps $v "RECT of PIN $pin:"] }
                lassign $box x1 y1 x2 y2
                if {$x1 == $x2 || $y1 == $y2} {
                    uxel::lef::garbled "RECT of PIN $pin has no area: $words"
                }
                dict lappend shapes $layer [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
                    [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
            }
            POLYGON - VIA {
                # Only rectangles are read; any other shape would be left out of the check.
                uxel::lef::garbled "$t in PIN $pin: only RECT shapes are read"
            }
            MACRO - PIN - OBS {
                uxel::lef::garbled "PORT of PIN $pin is not closed before $t"
            }
            default {
                uxel::lef::statement "PORT of PIN $pin"
            }
        }
    }
}

proc uxel::lef::pin {macro name} {
    set pin [dict create use "" direction "" ports {}]
    while 1 {
        set t [uxel::lef::next "PIN $name"]
        switch -- $t {
            END {
                set end [uxel::lef::next "PIN $name"]
                if {$end ne $name} { uxel::lef::garbled "PIN $name is not closed (END $end)" }
                return $pin
            }
            PORT {
                dict lappend pin ports [uxel::lef::port $name]
            }
            MACRO - PIN - OBS {
                uxel::lef::garbled "PIN $name is not closed before $t"
            }
            USE - DIRECTION {
                set words [uxel::lef::statement "PIN $name"]
                if {[llength $words] != 1} { uxel::lef::garbled "$t of PIN $name: '$words'" }
                dict set pin [string tolower $t] [lindex $words 0]
            }
            default {
                uxel::lef::statement "PIN $name"
            }
        }
    }
}

proc uxel::lef::macro {name} {
    set macro [dict create origin {0 0} pins {}]
    while 1 {
        set t [uxel::lef::next "MACRO $name"]
        switch -- $t {
            END {
                set end [uxel::lef::next "MACRO $name"]
                if {$end ne $name} { uxel::lef::garbled "MACRO $name is not closed (END $end)" }
                if {![dict exists $macro size]} { uxel::lef::garbled "MACRO $name has no SIZE" }
                return $macro
            }
            PIN {
                set pin [uxel::lef::next "MACRO $name"]
                if {[dict exists $macro pins $pin]} { uxel::lef::garbled "PIN $pin of $name given twice" }
                dict set macro pins $pin [uxel::lef::pin $name $pin]
            }
            OBS {
                while {[uxel::lef::peek] ne "END"} {
                    if {![uxel::lef::more]} { uxel::lef::garbled "file ends inside OBS of $name" }
                    uxel::lef::statement "OBS of $name"
                }
                uxel::lef::next "OBS of $name"
            }
            SIZE {
                set words [uxel::lef::statement "SIZE of $name"]
                if {[llength $words] != 3 || [lindex $words 1] ne "BY"} {
                    uxel::lef::garbled "SIZE of $name is not 'W BY H': $words"
                }
                set w [uxel::lef::steps [lindex $words 0] "SIZE of $name:"]
                set h [uxel::lef::steps [lindex $words 2] "SIZE of $name:"]
                if {$w <= 0 || $h <= 0} { uxel::lef::garbled "SIZE of $name is empty: $words" }
                dict set macro size [list $w $h]
            }
            ORIGIN {
                set words [uxel::lef::statement "ORIGIN of $name"]
                if {[llength $words] != 2} { uxel::lef::garbled "ORIGIN of $name is not 'X Y': $words" }
                dict set macro origin [list [uxel::lef::steps [lindex $words 0] "ORIGIN of $name:"] \
                                            [uxel::lef::steps [lindex $words 1] "ORIGIN of $name:"]]
            }
            MACRO {
                uxel::lef::garbled "MACRO $name is not closed before MACRO"
            }
            default {
                uxel::lef::statement "MACRO $name"
            }
        }
    }
}

# Every MACRO of a LEF file: name -> {size {W H} origin {X Y} pins {NAME {use
# direction ports}}}, each port a dict of layer -> rectangles, all in 5 nm steps.
proc uxel::lef_read {path} {
    set uxel::lef::path $path
    set uxel::lef::lines {}
    if {![file isfile $path]} { uxel::lef::garbled "no such file" }
    set f [open $path r]
    set text [read $f]
    close $f
    uxel::lef::tokenize $text

    set macros [dict create]
    while {[uxel::lef::more]} {
        set t [uxel::lef::next "the library"]
        switch -- $t {
            MACRO {
                set name [uxel::lef::next "MACRO"]
                if {[dict exists $macros $name]} { uxel::lef::garbled "MACRO $name given twice" }
                dict set macros $name [uxel::lef::macro $name]
            }
            SITE - LAYER - VIA - VIARULE - NONDEFAULTRULE {
                uxel::lef::skip_block $t [uxel::lef::next $t]
            }
            UNITS - PROPERTYDEFINITIONS - SPACING - BEGINEXT {
                uxel::lef::skip_block $t $t
            }
            END {
                set end [uxel::lef::next "END"]
                if {$end ne "LIBRARY"} { uxel::lef::garbled "END $end outside any block" }
                break
            }
            PIN - PORT - RECT {
                uxel::lef::garbled "$t outside any MACRO"
            }
            default {
                uxel::lef::statement $t
            }
        }
    }
    if {[dict size $macros] == 0} { uxel::lef::garbled "no MACRO" }
    return $macros
}

# ---- Track file --------------------------------------------------------------

# The pitch table of block/make_tracks.tcl (set uxel_track_pitch {LAYER X Y ...}),
# evaluated alone in a safe interpreter: layer -> {x_pitch y_pitch} in um.
proc uxel::track_pitch {path} {
    if {![file isfile $path]} { uxel::fail "track file $path: no such file" }
    set f [open $path r]
    set text [read $f]
    close $f

    set found {}
    set command ""
    foreach line [split $text \n] {
        if {$command ne ""} {
            append command \n $line
        } elseif {[regexp {^\s*set\s+uxel_track_pitch\M} $line]} {
            set command $line
        }
        if {$command ne "" && [info complete $command\n]} {
            lappend found $command
            set command ""
        }
    }
    if {$command ne ""} { uxel::fail "track file $path: the uxel_track_pitch table is not closed" }
    if {[llength $found] != 1} {
        uxel::fail "track file $path: [llength $found] uxel_track_pitch tables, not 1"
    }

    set safe [interp create -safe]
    set failed [catch {interp eval $safe [lindex $found 0]} table]
    interp delete $safe
    if {$failed} { uxel::fail "track file $path: the uxel_track_pitch table does not read: $table" }
    if {[catch {llength $table} n] || $n == 0 || $n % 3 != 0} {
        uxel::fail "track file $path: uxel_track_pitch is not rows of layer, x pitch, y pitch"
    }

    set pitch [dict create]
    foreach {layer x y} $table {
        if {[dict exists $pitch $layer]} { uxel::fail "track file $path: $layer given twice" }
        foreach v [list $x $y] {
            if {![string is double -strict $v] || $v <= 0} {
                uxel::fail "track file $path: pitch '$v' of $layer is not a length"
            }
        }
        dict set pitch $layer [list $x $y]
    }
    foreach layer {Metal1 Metal2} {
        if {![dict exists $pitch $layer]} { uxel::fail "track file $path: no $layer pitches" }
    }
    return $pitch
}

# ---- Geometry ----------------------------------------------------------------

# A rectangle as the cell lies in ORIENT, cell size W x H, origin at the lower left.
proc uxel::lef::place {box orient w h} {
    lassign $box x1 y1 x2 y2
    switch -- $orient {
        N  { }
        FN { lassign [list [expr {$w - $x2}] [expr {$w - $x1}]] x1 x2 }
        FS { lassign [list [expr {$h - $y2}] [expr {$h - $y1}]] y1 y2 }
        S  {
            lassign [list [expr {$w - $x2}] [expr {$w - $x1}]] x1 x2
            lassign [list [expr {$h - $y2}] [expr {$h - $y1}]] y1 y2
        }
        default { error "unknown orientation '$orient'" }
    }
    return [list $x1 $y1 $x2 $y2]
}

# True if the union of the rectangles covers the box; a box of no area is a point
# that must lie on some rectangle.
proc uxel::lef::covered {box rects} {
    lassign $box bx1 by1 bx2 by2
    set xs [list $bx1 $bx2]
    set ys [list $by1 $by2]
    set clipped {}
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        set x1 [expr {max($x1, $bx1)}]
        set y1 [expr {max($y1, $by1)}]
        set x2 [expr {min($x2, $bx2)}]
        set y2 [expr {min($y2, $by2)}]
        if {$x1 > $x2 || $y1 > $y2} { continue }
        lappend clipped [list $x1 $y1 $x2 $y2]
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    if {[llength $xs] == 1} { lappend xs [lindex $xs 0] }
    if {[llength $ys] == 1} { lappend ys [lindex $ys 0] }

    # Test each elementary cell at its midpoint, in doubled coordinates.
    foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] {
        foreach ya [lrange $ys 0 end-1] yb [lrange $ys 1 end] {
            set mx [expr {$xa + $xb}]
            set my [expr {$ya + $yb}]
            set hit 0
            foreach r $clipped {
                lassign $r x1 y1 x2 y2
                if {2 * $x1 <= $mx && $mx <= 2 * $x2 && 2 * $y1 <= $my && $my <= 2 * $y2} {
                    set hit 1
                    break
                }
            }
            if {!$hit} { return 0 }
        }
    }
    return 1
}

proc uxel::lef::ceil_div {a b} { return [expr {-((-$a) / $b)}] }

proc uxel::lef::extent {rects} {
    lassign [lindex $rects 0] left bottom right top
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        set left   [expr {min($left, $x1)}]
        set bottom [expr {min($bottom, $y1)}]
        set right  [expr {max($right, $x2)}]
        set top    [expr {max($top, $y2)}]
    }
    return [list $left $bottom $right $top]
}

# How far (in steps) the rectangles must grow on every side before they cover a cut
# of half-edge HALF centred on (X, Y): 0 if they cover it now, empty if growing by
# LIMIT is not enough. Coverage only grows with the margin, so a bisection finds it.
proc uxel::lef::shortfall {x y half limit rects} {
    set cut [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
    if {[uxel::lef::covered $cut $rects]} { return 0 }
    if {![uxel::lef::covered $cut [uxel::lef::grow $rects $limit]]} { return "" }
    set low  0
    set high $limit
    while {$high - $low > 1} {
        set mid [expr {($low + $high) / 2}]
        if {[uxel::lef::covered $cut [uxel::lef::grow $rects $mid]]} {
            set high $mid
        } else {
            set low $mid
        }
    }
    return $high
}

proc uxel::lef::grow {rects d} {
    set out {}
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        lappend out [list [expr {$x1 - $d}] [expr {$y1 - $d}] [expr {$x2 + $d}] [expr {$y2 + $d}]]
    }
    return $out
}

# ---- Pin check ---------------------------------------------------------------

# Each signal pin of CELL in LEF must hold a Via1 cut centred on a crossing of the
# Metal1 and Metal2 tracks of the track file and wholly inside the Metal1 of one of
# its ports, in each orientation. Rows: {pin orient pass|fail text}.
proc uxel::pin_check {lef cell tracks} {
    set pitch [uxel::track_pitch $tracks]
    set px [uxel::lef::steps [lindex [dict get $pitch Metal2] 0] "track file $tracks: Metal2 x pitch" uxel::fail]
    set py [uxel::lef::steps [lindex [dict get $pitch Metal1] 1] "track file $tracks: Metal1 y pitch" uxel::fail]
    set half [uxel::lef::steps [expr {$uxel::lef::cut / 2.0}] "half the Via1 cut" uxel::fail]

    set macros [uxel::lef_read $lef]
    if {![dict exists $macros $cell]} { uxel::fail "LEF $lef has no MACRO $cell" }
    set macro [dict get $macros $cell]
    lassign [dict get $macro size] w h
    lassign [dict get $macro origin] ox oy

    set rows {}
    dict for {name pin} [dict get $macro pins] {
        if {[dict get $pin use] in {POWER GROUND}} { continue }

        # Metal1 of each port, moved to the cell's lower-left origin
        set ports {}
        foreach port [dict get $pin ports] {
            if {![dict exists $port Metal1]} { continue }
            set rects {}
            foreach r [dict get $port Metal1] {
                lassign $r x1 y1 x2 y2
                lappend rects [list [expr {$x1 + $ox}] [expr {$y1 + $oy}] [expr {$x2 + $ox}] [expr {$y2 + $oy}]]
            }
            lappend ports $rects
        }
        if {[llength $ports] == 0} { uxel::fail "LEF $lef: signal pin $name of $cell has no Metal1" }

        foreach orient $uxel::lef::orients {
            set best ""
            foreach rects $ports {
                set placed {}
                foreach r $rects { lappend placed [uxel::lef::place $r $orient $w $h] }
                lassign [uxel::lef::extent $placed] left bottom right top

                # Crossings a cut could reach from the port
                set reach [expr {$half + $px + $py}]
                for {set i [uxel::lef::ceil_div [expr {$left - $reach}] $px]} {$i * $px <= $right + $reach} {incr i} {
                    for {set j [uxel::lef::ceil_div [expr {$bottom - $reach}] $py]} {$j * $py <= $top + $reach} {incr j} {
                        set short [uxel::lef::shortfall [expr {$i * $px}] [expr {$j * $py}] $half $reach $placed]
                        if {$short eq ""} { continue }
                        if {$best eq "" || $short < [lindex $best 2]} {
                            set best [list [expr {$i * $px}] [expr {$j * $py}] $short]
                        }
                    }
                }
            }

            # The reach spans a pitch each way, so some crossing is always judged.
            if {$best eq ""} { error "pin_check: no crossing judged for $cell $name $orient" }
            lassign $best cx cy short
            set at "([uxel::lef::um $cx], [uxel::lef::um $cy])"
            if {$short == 0} {
                lappend rows [list $name $orient pass "Via1 cut centred at $at"]
            } else {
                lappend rows [list $name $orient fail \
                    "no Via1 cut fits on a track crossing; the nearest fit, at $at, lacks [uxel::lef::nm $short] nm of Metal1"]
            }
        }
    }
    return $rows
}
