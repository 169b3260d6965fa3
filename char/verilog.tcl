# ============================================================================
# verilog.tcl: writes a cell's Verilog model from the committed typical Liberty
# ============================================================================
#
# tclsh char/verilog.tcl CELL OUT.v ?-lib PATH?   writes OUT.v (make verilog)
# tclsh char/verilog.tcl lib                      prints the typical Liberty's path

set uxel_verilog_dir [file dirname [file normalize [info script]]]
source [file join [file dirname $uxel_verilog_dir] benches common.tcl]
source [file join $uxel_verilog_dir libread.tcl]
unset uxel_verilog_dir

namespace eval uxel::verilog {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable indent "    "
    # Picoseconds, the precision of the models' `timescale
    variable digits 3
}

# ---- Liberty ---------------------------------------------------------------

# The committed typical Liberty: lib/uxel_CORNER.lib of the one tt corner.
proc uxel::verilog::typical_lib {} {
    variable root
    set tt {}
    dict for {name c} [uxel::bench::load_corners] {
        if {[dict get $c process] eq "tt"} { lappend tt $name }
    }
    if {[llength $tt] != 1} {
        error "$uxel::bench::limits_file has [llength $tt] corners of process tt, not 1"
    }
    return [file join $root lib uxel_[lindex $tt 0].lib]
}

# PATH relative to the project when it lies inside it, for the header line.
proc uxel::verilog::shown {path} {
    variable root
    set p [file normalize $path]
    if {[string first $root/ $p] == 0} { return [string range $p [string length $root/] end] }
    return $p
}

# Nanoseconds a unit of the library's time_unit (1ns when it has none).
proc uxel::verilog::time_scale {lib} {
    set u [uxel::libread::attr $lib time_unit 1ns]
    if {![regexp {^(1|10|100)(ps|ns)$} $u -> n unit]} {
        error "[uxel::libread::place $lib]: time_unit '$u' is not 1, 10 or 100 ps or ns"
    }
    return [expr {$n * ($unit eq "ns" ? 1.0 : 1e-3)}]
}

# ---- Functions -------------------------------------------------------------

# A Liberty function as a Verilog expression, by Liberty's precedence (! then ^
# then & then |, the order of OpenSTA's reader), parenthesised where Verilog's
# (& before ^) would read it otherwise. Only names, & | ^ ! and parentheses.
proc uxel::verilog::expression {function} {
    set toks [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[&|^!()]|\S} $function]
    set k 0
    set e [parse_or $toks k $function]
    if {$k != [llength $toks]} { error "function '$function': '[lindex $toks $k]' is left over" }
    return [lindex $e 1]
}

# Each parse_* returns {op text}: op is the node's operator (name for a leaf or a
# parenthesised or inverted term), so a parent knows when to add parentheses.
proc uxel::verilog::parse_binary {toks kv function ops next vop} {
    upvar 1 $kv k
    set terms [list [$next $toks k $function]]
    while {[lindex $toks $k] in $ops} {
        incr k
        lappend terms [$next $toks k $function]
    }
    if {[llength $terms] == 1} { return [lindex $terms 0] }
    set parts [lmap t $terms {
        expr {[lindex $t 0] in {name not} ? [lindex $t 1] : "([lindex $t 1])"}
    }]
    return [list $vop [join $parts " $vop "]]
}
proc uxel::verilog::parse_or {toks kv function} {
    upvar 1 $kv k
    return [parse_binary $toks k $function {| +} parse_and |]
}
proc uxel::verilog::parse_and {toks kv function} {
    upvar 1 $kv k
    return [parse_binary $toks k $function {& *} parse_xor &]
}
proc uxel::verilog::parse_xor {toks kv function} {
    upvar 1 $kv k
    return [parse_binary $toks k $function {^} parse_not ^]
}
proc uxel::verilog::parse_not {toks kv function} {
    upvar 1 $kv k
    set t [lindex $toks $k]
    if {$t eq "!"} {
        incr k
        set e [parse_not $toks k $function]
        return [list not "~[expr {[lindex $e 0] in {name not} ? [lindex $e 1] : "([lindex $e 1])"}]"]
    }
    if {$t eq "("} {
        incr k
        set e [parse_or $toks k $function]
        if {[lindex $toks $k] ne ")"} { error "function '$function': '(' is not closed" }
        incr k
        return [list name ([lindex $e 1])]
    }
    if {[regexp {^[A-Za-z_][A-Za-z0-9_]*$} $t]} {
        incr k
        return [list name $t]
    }
    if {$t eq ""} { error "function '$function' ends where a term belongs" }
    error "function '$function': '$t' where a term belongs"
}

# ---- Arcs ------------------------------------------------------------------

# The index I of VALUE in the list INDEX (to 1e-9 relative), or -1.
proc uxel::verilog::find_point {index value} {
    set i 0
    foreach v $index {
        if {abs($v - $value) <= 1e-9 * max(abs($value), 1e-12)} { return $i }
        incr i
    }
    return -1
}

# The stated point of a table group G of LIB: the middle entry (the lower of the
# two middle ones for an even count) of each index of the table's template
# (delay_template: 0.3294 ns, 0.0648 pF), looked up by value in the arc's own
# index, which may carry more points where the table bends. Every path is so
# timed at the same slew and load, and a bend found later does not move it.
# Returns {index_1 value_1 index_2 value_2} ("" where the template has no such index).
proc uxel::verilog::stated_point {g lib} {
    set tname [lindex [dict get $g args] 0]
    set out {}
    foreach axis {index_1 index_2} {
        if {$tname eq "" || $tname eq "scalar"} {
            lappend out ""
            continue
        }
        set t [uxel::libread::template $lib $tname]
        set idx [uxel::libread::complex $t $axis]
        if {[llength $idx] == 0} { lappend out ""; continue }
        set values [uxel::libread::numbers [join [lindex $idx 0] ,] "[uxel::libread::place $t] $axis"]
        if {[llength $values] == 0} { error "[uxel::libread::place $t]: $axis is empty" }
        lappend out [lindex $values [expr {([llength $values] - 1) / 2}]]
    }
    return $out
}

# The delay (ns, rounded to the models' precision) of table group KIND (cell_rise
# or cell_fall) of timing group TG at its stated point, and the point {slew load}.
proc uxel::verilog::delay_at {tg kind lib scale what} {
    variable digits
    set found [uxel::libread::groups $tg $kind]
    if {[llength $found] != 1} { error "$what: [llength $found] $kind tables, not 1" }
    set g [lindex $found 0]
    if {[catch {uxel::libread::table $g $lib} t]} { error "$what $t" }
    lassign [stated_point $g $lib] p1 p2
    set i 0
    set j 0
    foreach axis {index_1 index_2} p [list $p1 $p2] var {i j} {
        set idx [dict get $t $axis]
        if {$p eq "" && [llength $idx] == 0} { continue }
        if {$p eq ""} { error "$what $kind: its template has no $axis to take the point from" }
        set $var [find_point $idx $p]
        if {[set $var] < 0} {
            error "$what $kind: no value at the stated point: $axis ([join $idx {, }]) lacks [format %g $p]"
        }
    }
    set v [lindex [dict get $t values] $i $j]
    if {$v eq ""} { error "$what $kind: no value at the stated point" }
    if {$v < 0} {
        error "$what $kind: the value at the stated point ([format %g $p1], [format %g $p2]) is $v, below 0"
    }
    return [list [format %.${digits}f [expr {$v * $scale}]] [list $p1 $p2]]
}

# ---- Model -----------------------------------------------------------------

# A line describing the cell, for the banner.
# A supply with its volts from the library's voltage_map, e.g. "VDDH (3.3 V)".
proc uxel::verilog::rail {lib name} {
    foreach m [uxel::libread::complex $lib voltage_map] {
        if {[lindex $m 0] eq $name && [llength $m] == 2} { return "$name ([lindex $m 1] V)" }
    }
    return $name
}

proc uxel::verilog::about {cellname lib} {
    set entry [uxel::registry::get $cellname]
    set rails [dict get $entry rails]
    switch -- [dict get $entry role] {
        up-shifter - down-shifter {
            set in [lindex [dict get $entry inputs] 0]
            set out [lindex [dict get $entry outputs] 0]
            return "model of the [rail $lib [dict get $rails $in]] to [rail $lib [dict get $rails $out]] [dict get $entry role]"
        }
        isolation {
            set parts {}
            dict for {out f} [dict get $entry functions] { lappend parts "$out = $f" }
            return "model of the isolation cell, [join $parts {, }]"
        }
        tap  { return "model of the tap cell (no logic)" }
        fill { return "model of the fill cell (no logic)" }
    }
    return "model of [dict get $entry role] cell $cellname"
}

# The text of CELLNAME's model from the library group LIB read from LIBPATH.
proc uxel::verilog::model {cellname lib libpath} {
    variable indent
    set i $indent
    set entry [uxel::registry::get $cellname]
    set supplies [dict get $entry supplies]
    set signals {}
    foreach p [dict get $entry ports] { if {$p ni $supplies} { lappend signals $p } }
    set inputs [dict get $entry inputs]
    set outputs [dict get $entry outputs]
    set scale [time_scale $lib]
    set cell [uxel::libread::group $lib cell $cellname]
    set libname [shown $libpath]

    # Liberty pins against the registry
    set pins [dict create]
    foreach g [uxel::libread::groups $cell pin] {
        foreach p [dict get $g args] {
            if {[dict exists $pins $p]} { error "[uxel::libread::place $cell] has pin $p twice" }
            dict set pins $p $g
        }
    }
    if {[lsort [dict keys $pins]] ne [lsort [concat $inputs $outputs]]} {
        error "[uxel::libread::place $cell]: pins ([join [lsort [dict keys $pins]] {, }]) are not the registry's ([join [lsort [concat $inputs $outputs]] {, }])"
    }

    set lines [list \
        "// Generated by 'make verilog' by char/verilog.tcl from the Liberty" \
        "// $libname; do not edit." \
        "// ============================================================================" \
        "// $cellname.v: [about $cellname $lib]" \
        "// ============================================================================"]
    if {[llength $outputs] > 0} {
        lappend lines \
            "// Path delays: cell_rise and cell_fall of each Liberty timing arc at the" \
            "// middle point of its template's index (input slew, load), rounded to 1 ps." \
            "// Rise and fall are the output's, so a negative-unate arc is a plain path."
    }
    lappend lines "`timescale 1ns / 1ps" "`celldefine" "module $cellname ("
    set k 0
    foreach p $signals {
        lappend lines "$i$p[expr {[incr k] < [llength $signals] ? "," : ""}]"
    }
    lappend lines "`ifdef USE_POWER_PINS"
    set first [expr {[llength $signals] == 0}]
    foreach s $supplies {
        lappend lines [expr {$first ? "$i$s" : "$i, $s"}]
        set first 0
    }
    lappend lines "`endif" ");"
    foreach p $signals { lappend lines "${i}[expr {$p in $inputs ? "input" : "output"}] $p;" }
    lappend lines "`ifdef USE_POWER_PINS"
    foreach s $supplies { lappend lines "${i}inout $s;" }
    lappend lines "`endif"

    # one assign per output, from its Liberty function
    set paths {}
    foreach out $outputs {
        set pg [dict get $pins $out]
        set where "[uxel::libread::place $cell] [uxel::libread::place $pg]"
        if {[uxel::libread::attr $pg direction ""] ne "output"} { error "$where: direction is not output" }
        set f [uxel::libread::attr $pg function ""]
        if {$f eq ""} { error "$where: no function" }
        set want [dict get $entry functions $out]
        if {[string map {" " ""} $f] ne [string map {" " ""} $want]} {
            error "$where: function \"$f\" is not the registry's \"$want\""
        }
        lappend lines "" "${i}assign $out = [expression $f];"

        foreach tg [uxel::libread::groups $pg timing] {
            set twhere "$where [uxel::libread::place $tg]"
            set type [uxel::libread::attr $tg timing_type combinational]
            if {$type ne "combinational"} { error "$twhere: timing_type $type is not read here" }
            if {[uxel::libread::attr $tg when ""] ne ""} { error "$twhere: a conditional arc (when) is not read here" }
            set sense [uxel::libread::attr $tg timing_sense ""]
            set related [uxel::libread::attr $tg related_pin ""]
            if {[llength $related] == 0} { error "$twhere: no related_pin" }
            lassign [delay_at $tg cell_rise $lib $scale $twhere] rise rpoint
            lassign [delay_at $tg cell_fall $lib $scale $twhere] fall fpoint
            foreach r $related {
                if {$r ni $inputs} { error "$twhere: related_pin $r is not an input of the registry" }
                lappend paths [list $r $out $sense $rise $fall $rpoint]
            }
        }
    }

    # the specify block: rise and fall are the output's, whatever the sense
    if {[llength $paths] > 0} {
        lappend lines "" "${i}specify"
        foreach p $paths {
            lassign $p r out sense rise fall point
            lassign $point slew load
            set note [expr {$sense eq "" ? "" : "$sense, "}]
            lappend lines "$i$i// $r to $out: ${note}slew [format %g $slew] ns, load [format %g $load] pF" \
                "$i$i\($r => $out) = ($rise, $fall);"
        }
        lappend lines "${i}endspecify"
    }
    lappend lines "endmodule" "`endcelldefine"
    return "[join $lines \n]\n"
}

# Writes OUT from the Liberty at LIBPATH; nothing is written if anything fails.
proc uxel::verilog::write {cellname out libpath} {
    uxel::registry::get $cellname
    set lib [uxel::libread::read_lib $libpath]
    if {[catch {model $cellname $lib $libpath} text]} { error "$libpath: $text" }
    file mkdir [file dirname $out]
    set tmp $out.tmp[pid]
    if {[catch {
        set f [open $tmp w]
        fconfigure $f -translation lf
        puts -nonewline $f $text
        close $f
        file rename -force $tmp $out
    } e]} {
        catch {close $f}
        file delete -force $tmp
        error "$out: $e"
    }
}

# ---- Command line ----------------------------------------------------------

proc uxel::verilog::main {argv} {
    if {$argv eq "lib"} {
        if {[catch {typical_lib} path]} {
            puts stderr "ERROR: $path"
            return 1
        }
        puts [shown $path]
        return 0
    }
    if {[llength $argv] ni {2 4} || ([llength $argv] == 4 && [lindex $argv 2] ne "-lib")} {
        puts stderr "usage: tclsh char/verilog.tcl CELL OUT.v ?-lib PATH? | lib"
        return 2
    }
    lassign $argv cellname out - libpath
    if {[catch {
        if {$libpath eq ""} { set libpath [typical_lib] }
        write $cellname $out $libpath
    } e]} {
        puts stderr "ERROR: $e"
        puts stderr "verilog $cellname: FAILED"
        return 1
    }
    puts "verilog $cellname: $out"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [uxel::verilog::main $::argv]
}
