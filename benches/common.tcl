# uxel benches: what the comparison and the toggle-rate benches share.
# Corners, cells and their netlists, one ngspice run in its own folder, and the
# strict reading of its output. Plain Tcl 8.6; times in s, voltages in V, in the
# code; tables print ns, fJ and MHz.
#
# A bench that can't decide fails: a missing tool or file, a non-zero ngspice exit,
# "error", "failed" or "warning" in its output, a missing, repeated, unexpected or
# garbled .meas line all raise a Tcl error naming the cause.

namespace eval uxel::bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # The specification's corners (locked, signoff/uxel.limits.toml).
    variable corners {
        typical {name typ_1p20V_3p30V_25C   lib mos_tt vdd 1.20 vddh 3.30 temp 25}
        slow    {name slow_1p08V_3p00V_125C lib mos_ss vdd 1.08 vddh 3.00 temp 125}
    }

    # Input edge: a straight ramp, 0 V to the input's own rail, 20-80 % in 0.100 ns,
    # so 0-100 % in 0.100 / 0.6 ns. Load: 10 fF (no Liberty yet, so no mid load).
    variable slew2080_in 0.1e-9
    variable cload 10e-15

    # Netlists given on the command line (-netlist CELL=PATH) replace the default.
    variable netlist_override [dict create]
}

proc uxel::bench::corner {key} {
    variable corners
    if {![dict exists $corners $key]} {
        error "unknown corner '$key' (known: [join [dict keys $corners] {, }])"
    }
    return [dict get $corners $key]
}

proc uxel::bench::ramp_time {} {
    variable slew2080_in
    return [expr {$slew2080_in / 0.6}]
}

proc uxel::bench::pdk_root {} {
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} { return $::env(PDK_ROOT) }
    return /opt/pdk
}

proc uxel::bench::kit_file {rel} {
    return [file join [pdk_root] ihp-sg13g2 $rel]
}

# Cells the benches know: where the netlist is, how an instance is written (%IN,
# %OUT, %VDD, %VDDH, %VSS, %TIEHI, %TIELO are net names), and the rails of IN and OUT.
proc uxel::bench::cell {name} {
    variable root
    switch -- $name {
        uxel_lsup_x1 {
            return [dict create netlist [file join $root build extracted uxel_lsup_x1.spice] kit 0 \
                inst "%IN %OUT %VDD %VDDH %VSS uxel_lsup_x1" in_rail vdd out_rail vddh]
        }
        sg13g2_LevelUp {
            return [dict create netlist [kit_file libs.ref/sg13g2_io/spice/sg13g2_io.spi] kit 1 \
                inst "%VDD %VDDH %VSS %IN %OUT sg13g2_LevelUp" in_rail vdd out_rail vddh]
        }
        uxel_isoand_x1 {
            # Y = A & !ISO; ISO held low for the A -> Y arcs.
            return [dict create netlist [file join $root build extracted uxel_isoand_x1.spice] kit 0 \
                inst "%IN %TIELO %OUT %VDD %VSS uxel_isoand_x1" in_rail vdd out_rail vdd]
        }
        sg13g2_and2_1 {
            # X = A & B; B held high for the A -> X arcs.
            return [dict create netlist [kit_file libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice] kit 1 \
                inst "%OUT %IN %TIEHI %VDD %VSS sg13g2_and2_1" in_rail vdd out_rail vdd]
        }
        default { error "unknown cell '$name'" }
    }
}

# The netlist a cell's instance needs: an existing file (a missing one fails,
# naming the command that writes it).
proc uxel::bench::netlist {name} {
    variable netlist_override
    set c [cell $name]
    if {[dict exists $netlist_override $name]} {
        set path [file normalize [dict get $netlist_override $name]]
        if {![file isfile $path]} { error "$name: netlist $path missing" }
        return $path
    }
    set path [dict get $c netlist]
    if {![file isfile $path]} {
        if {[dict get $c kit]} { error "$name: kit netlist $path missing" }
        error "$name: netlist $path missing: the cell is not extracted yet\
(signoff extract signoff/uxel.toml $name, after make cells cdl)"
    }
    return $path
}

# The netlist a run includes: the kit's own file where it lies (never copied);
# for our cells a copy in the run folder DIR, taken once at the start, so every
# probe of a run sees the same netlist even if the build is redone meanwhile.
# Returns {path source mtime}.
proc uxel::bench::stage_netlist {name dir} {
    set src [netlist $name]
    set mtime [clock format [file mtime $src] -gmt 1 -format "%Y-%m-%d %H:%M:%S UTC"]
    if {[dict get [cell $name] kit]} { return [list $src $src $mtime] }
    file mkdir $dir
    set copy [file join $dir $name.spice]
    file copy -force $src $copy
    return [list [file normalize $copy] $src $mtime]
}

proc uxel::bench::set_netlist {name path} {
    variable netlist_override
    cell $name
    dict set netlist_override $name $path
}

# One instance line of a cell, nets given as a dict (IN OUT VDD VDDH VSS TIEHI
# TIELO). Each word %KEY of the template takes the net KEY; a KEY not given fails.
proc uxel::bench::instance {inst_name cellname nets} {
    set words {}
    foreach w [dict get [cell $cellname] inst] {
        if {[string index $w 0] eq "%"} {
            set key [string range $w 1 end]
            if {![dict exists $nets $key]} { error "instance of $cellname: net left open: $w" }
            set w [dict get $nets $key]
        }
        lappend words $w
    }
    return "$inst_name [join $words { }]"
}

# Numbers as ngspice prints them, and nothing else (no nan, inf, units or commas).
proc uxel::bench::number {text what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "$what: '$text' is not a number"
    }
    return [expr {double($text)}]
}

# Lines that stop a run: any error, failed measure or warning ngspice prints.
proc uxel::bench::check_log {text} {
    set bad {}
    foreach line [split $text \n] {
        if {[regexp -nocase {error|fail|warning|abort|too small|cannot|can't|not found|singular} $line]} {
            lappend bad [string trim $line]
        }
    }
    if {[llength $bad] > 0} {
        error "ngspice output: [join [lrange $bad 0 5] { | }]"
    }
    if {![regexp -line {^No\. of Data Rows : [0-9]+} $text]} {
        error "ngspice output: no transient data rows (cut or empty output)"
    }
}

# Every .meas result line: "name = value" with optional "key= value" pairs.
# Each expected name must appear exactly once; a name not expected, a repeated one
# or a line that does not parse fails. Returns a dict name -> value.
proc uxel::bench::parse_measures {text expected} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$} $line -> name rest]} { continue }
        set name [string tolower $name]
        set fields [regexp -all -inline {\S+} $rest]
        if {[llength $fields] < 1} { error "measure line '$line': no value" }
        set value [number [lindex $fields 0] "measure $name"]
        set tail [lrange $fields 1 end]
        if {[llength $tail] % 2 != 0} { error "measure line '$line' does not parse" }
        foreach {k v} $tail {
            if {![regexp {^[a-z]+=$} $k]} { error "measure line '$line' does not parse at '$k'" }
            number $v "measure $name, $k"
        }
        if {$name ni $expected} { error "measure '$name' was not asked for (line '$line')" }
        if {[dict exists $found $name]} { error "measure '$name' appears twice" }
        dict set found $name $value
    }
    set missing {}
    foreach name $expected {
        if {![dict exists $found $name]} { lappend missing $name }
    }
    if {[llength $missing] > 0} { error "measure missing: [join $missing {, }]" }
    return $found
}

proc uxel::bench::read_file {path} {
    if {![file isfile $path]} { error "file $path missing" }
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

proc uxel::bench::write_file {path text} {
    file mkdir [file dirname $path]
    set tmp $path.tmp
    set f [open $tmp w]
    puts -nonewline $f $text
    close $f
    file rename -force $tmp $path
}

# One ngspice run: the deck goes to DIR/NAME.cir beside a copy of the kit's
# .spiceinit (ngspice reads it from the current folder); ngspice -b runs there with
# one thread, and its output goes to DIR/NAME.log. Returns the output text.
# A missing ngspice, a missing .spiceinit or a non-zero exit fails.
proc uxel::bench::run_ngspice {dir name deck} {
    if {[auto_execok ngspice] eq ""} { error "ngspice not found on PATH" }
    set init [kit_file libs.tech/ngspice/.spiceinit]
    if {![file isfile $init]} { error "kit file $init missing" }
    file mkdir $dir
    file copy -force $init [file join $dir .spiceinit]
    write_file [file join $dir $name.cir] $deck
    set log [file join $dir $name.log]
    file delete -force $log
    # The kit is fixed (the environment may name another one); one thread.
    set env [list env PDK_ROOT=[pdk_root] PDK=ihp-sg13g2 OMP_NUM_THREADS=1]
    set here [pwd]
    cd $dir
    try {
        set rc [catch {exec {*}$env ngspice -b $name.cir >& $name.log < /dev/null} msg opts]
    } finally {
        cd $here
    }
    if {$rc} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "ngspice exited with status [lindex $code 2] (see $log)"
        }
        error "ngspice did not run: $msg"
    }
    return [read_file $log]
}

# The control block every deck ends with: one thread, a fixed seed, one run.
proc uxel::bench::control {{extra {}}} {
    set lines [list .control "set num_threads=1" "set rndseed=1" run]
    foreach l $extra { lappend lines $l }
    lappend lines quit .endc .end
    return [join $lines \n]
}

proc uxel::bench::model_lines {corner_key} {
    set c [corner $corner_key]
    set lib [dict get $c lib]
    return [list ".lib cornerMOSlv.lib $lib" ".lib cornerMOShv.lib $lib" ".temp [dict get $c temp]"]
}

# Result files: a Tcl dict, written whole or not at all.
proc uxel::bench::write_result {path result} {
    write_file $path "$result\n"
}

proc uxel::bench::read_result {path} {
    set text [string trim [read_file $path]]
    if {[catch {dict size $text}] || ![dict exists $text status]} {
        error "result file $path does not parse"
    }
    return $text
}

proc uxel::bench::git_line {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} { error "git rev-parse failed: $commit" }
    set dirty ""
    if {![catch {exec git -C $root status --porcelain} st] && [string trim $st] ne ""} {
        set dirty " (the tree has uncommitted changes)"
    }
    return "git $commit$dirty"
}
