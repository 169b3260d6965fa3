# ============================================================================
# common.tcl: corners, cells and ngspice runs of the benches
# ============================================================================

source [file join [file dirname [file dirname [file normalize [info script]]]] cells registry.tcl]

namespace eval uxel::bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable limits_file [file join $root signoff uxel.limits.toml]

    # Input edge: a straight ramp to the input's own rail, 20-80 % in 0.100 ns, so
    # 0-100 % in 0.100 / 0.6 ns. Load: 10 fF a unit of drive (x1 10 fF, x2 20 fF).
    variable slew2080_in 0.1e-9
    variable cload_unit  10e-15

    # Model sections of the kit's corner files, by process
    variable mos_sections {tt mos_tt ss mos_ss}

    # Pins held while another input is measured: level 0 or 1 on the pin's own rail
    variable held {ISO 0 EN 1}

    # Kit peers: port order of the kit's subcircuit, each port's part, signal rails
    variable kit_cells {
        sg13g2_LevelUp {
            file  libs.ref/sg13g2_io/spice/sg13g2_io.spi
            ports {vdd iovdd vss i o}
            parts {vdd VDD iovdd VDDH vss VSS i IN o OUT}
            rails {IN VDD OUT VDDH}
            role  up-shifter
        }
        sg13g2_and2_1 {
            file  libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
            ports {X A B VDD VSS}
            parts {X OUT A IN B TIEHI VDD VDD VSS VSS}
            rails {IN VDD OUT VDD}
            role  logic
        }
    }

    variable corners {}
    variable netlist_override [dict create]
}

# ---- Corners ---------------------------------------------------------------

# A TOML value of a [[corner]] key: a quoted string, a number or an inline table
# of numbers. Anything else fails.
proc uxel::bench::toml_value {text what} {
    set text [string trim $text]
    if {[regexp {^"([^"\\]*)"$} $text -> s]} { return [list string $s] }
    if {[regexp {^\{(.*)\}$} $text -> body]} {
        set table [dict create]
        foreach item [split $body ,] {
            if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $item -> k v]} {
                error "$what: inline table item '[string trim $item]' does not parse"
            }
            if {[dict exists $table $k]} { error "$what: $k given twice" }
            dict set table $k [number $v "$what.$k"]
        }
        return [list table $table]
    }
    return [list number [number $text $what]]
}

# The [[corner]] tables of the locked limits file: name, process, vdd, temp and
# params.vddh, each exactly once. Other tables are skipped; a key, value or line
# inside a corner that this reader does not know fails.
proc uxel::bench::read_corners {path} {
    variable mos_sections
    set text [read_file $path]
    set out {}
    set cur ""
    set n 0
    foreach line [split $text \n] {
        incr n
        set where "$path:$n"
        regsub {^\s*#.*$} $line {} line
        if {[string trim $line] eq ""} { continue }
        if {[regexp {^\s*\[\[?\s*([A-Za-z_.]+)\s*\]\]?\s*(#.*)?$} $line -> table]} {
            if {$cur ne ""} { lappend out $cur }
            set cur [expr {$table eq "corner" && [string match {*\[\[*} $line] ? [dict create line $n] : ""}]
            continue
        }
        if {$cur eq ""} { continue }
        if {![regexp {^\s*([A-Za-z_]+)\s*=\s*(.*?)\s*(#[^"]*)?$} $line -> key value]} {
            error "$where: corner line '[string trim $line]' does not parse"
        }
        if {[dict exists $cur $key]} { error "$where: corner key $key given twice" }
        lassign [toml_value $value "$where: $key"] type v
        switch -- $key {
            name - process {
                if {$type ne "string"} { error "$where: $key is not a string" }
            }
            vdd - temp {
                if {$type ne "number"} { error "$where: $key is not a number" }
            }
            params {
                if {$type ne "table" || [dict keys $v] ne "vddh"} {
                    error "$where: params must be {vddh = NUMBER}, not '$value'"
                }
                set key vddh
                set v [dict get $v vddh]
            }
            default { error "$where: corner key '$key' is not read by the benches" }
        }
        dict set cur $key $v
    }
    if {$cur ne ""} { lappend out $cur }

    set corners {}
    foreach c $out {
        foreach k {name process vdd temp vddh} {
            if {![dict exists $c $k]} { error "$path: the corner at line [dict get $c line] has no $k" }
        }
        set name [dict get $c name]
        if {![regexp {^[A-Za-z0-9_]+$} $name]} { error "$path: corner name '$name' is not a plain word" }
        if {[dict exists $corners $name]} { error "$path: corner $name given twice" }
        set p [dict get $c process]
        if {![dict exists $mos_sections $p]} {
            error "$path: corner $name: process '$p' has no model section here (known: [join [dict keys $mos_sections] {, }])"
        }
        foreach k {vdd vddh} {
            if {[dict get $c $k] <= 0} { error "$path: corner $name: $k [dict get $c $k] is not above 0" }
        }
        dict unset c line
        dict set c lib [dict get $mos_sections $p]
        dict set corners $name $c
    }
    if {[dict size $corners] == 0} { error "$path: no \[\[corner\]\] table" }
    return $corners
}

proc uxel::bench::load_corners {} {
    variable corners
    variable limits_file
    if {[dict size $corners] == 0} { set corners [read_corners $limits_file] }
    return $corners
}

proc uxel::bench::corner_names {} {
    return [dict keys [load_corners]]
}

proc uxel::bench::corner {name} {
    set all [load_corners]
    if {![dict exists $all $name]} {
        error "unknown corner '$name' (known: [join [dict keys $all] {, }])"
    }
    return [dict get $all $name]
}

# The corner signoff runs a command bench at, from its SIGNOFF_* variables; its
# SIGNOFF_HEADER is then the model section of every deck. Returns the corner's name.
proc uxel::bench::signoff_corner {} {
    variable corners
    variable mos_sections
    set c [dict create]
    foreach {key var} {name CORNER process PROCESS vdd VDD vddh VDDH temp TEMP header HEADER dir DIR netlist NETLIST} {
        if {![info exists ::env(SIGNOFF_$var)] || $::env(SIGNOFF_$var) eq ""} {
            error "SIGNOFF_$var is not set: run under signoff, or give -corner NAME"
        }
        dict set c $key $::env(SIGNOFF_$var)
    }
    foreach k {vdd vddh temp} { dict set c $k [number [dict get $c $k] "SIGNOFF_[string toupper $k]"] }
    set p [dict get $c process]
    if {![dict exists $mos_sections $p]} { error "SIGNOFF_PROCESS '$p' has no model section here" }
    dict set c lib [dict get $mos_sections $p]
    load_corners
    dict set corners [dict get $c name] $c
    return [dict get $c name]
}

# Corner and run folder of a command bench for CELLNAME: signoff's variables when
# OPTS has no -corner (the cell's netlist is then signoff's), else -corner and
# -dir; -netlist replaces the netlist in both. Returns {corner dir}.
proc uxel::bench::bench_place {cellname opts} {
    if {[dict get $opts -corner] eq ""} {
        set corner [signoff_corner]
        set dir $::env(SIGNOFF_DIR)
        if {![dict get [cell $cellname] kit]} { set_netlist $cellname $::env(SIGNOFF_NETLIST) }
    } else {
        set corner [dict get $opts -corner]
        corner $corner
        set dir [dict get $opts -dir]
        if {$dir eq ""} { error "-corner needs -dir" }
    }
    if {[dict get $opts -netlist] ne ""} { set_netlist $cellname [dict get $opts -netlist] }
    return [list $corner $dir]
}

# The end of a failed bench: RESULT with the message MSG goes to RESFILE (when the
# run got that far), and the bench exits 1 naming the cause.
proc uxel::bench::bench_failed {result resfile msg what} {
    dict set result message $msg
    if {$resfile ne ""} { write_result $resfile $result }
    puts "ERROR: $msg"
    puts "$what: FAILED"
    return 1
}

proc uxel::bench::pdk_root {} {
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} { return $::env(PDK_ROOT) }
    return /opt/pdk
}

proc uxel::bench::kit_file {rel} {
    return [file join [pdk_root] ihp-sg13g2 $rel]
}

# A kit path as the documents print it, $PDK_ROOT/...
proc uxel::bench::kit_name {path} {
    set pre "[file normalize [pdk_root]]/"
    if {[string first $pre [file normalize $path]] == 0} {
        return "\$PDK_ROOT/[string range [file normalize $path] [string length $pre] end]"
    }
    return $path
}

# The model section of a deck at corner NAME. Under signoff it includes
# SIGNOFF_HEADER, after checking that its MOS sections, temperature and supplies
# are the corner's; else it writes the same lines from the locked corner.
proc uxel::bench::header {name} {
    set c [corner $name]
    set lib [dict get $c lib]
    if {[dict exists $c header]} {
        set path [dict get $c header]
        set text [read_file $path]
        foreach kind {lv hv} {
            if {![regexp -line "^\\.lib \\S*/cornerMOS$kind\\.lib $lib\\s*$" $text]} {
                error "SIGNOFF_HEADER $path: no .lib line of cornerMOS$kind.lib $lib"
            }
        }
        foreach {k pattern} {temp {^\.temp\s+(\S+)} vdd {^\.param\s+vdd\s*=\s*(\S+)} vddh {^\.param\s+vddh\s*=\s*(\S+)}} {
            if {![regexp -line $pattern $text -> v] || [number $v "SIGNOFF_HEADER $k"] != [dict get $c $k]} {
                error "SIGNOFF_HEADER $path: $k is not [dict get $c $k]"
            }
        }
        return ".include $path"
    }
    set models [kit_file libs.tech/ngspice/models]
    set p [dict get $c process]
    return [join [list \
        "* [dict get $c name]" \
        ".lib $models/cornerMOSlv.lib $lib" \
        ".lib $models/cornerMOShv.lib $lib" \
        ".lib $models/cornerRES.lib res_typ" \
        ".lib $models/cornerCAP.lib cap_typ" \
        ".lib $models/cornerHBT.lib hbt_typ" \
        ".lib $models/cornerDIO.lib dio_$p" \
        ".option seed=1" \
        ".temp [dict get $c temp]" \
        ".param vdd=[dict get $c vdd]" \
        ".param vddh=[dict get $c vddh]"] \n]
}

proc uxel::bench::rail_volts {name rail} {
    set c [corner $name]
    switch -- $rail {
        VDD  { return [dict get $c vdd] }
        VDDH { return [dict get $c vddh] }
        default { error "unknown rail '$rail'" }
    }
}

proc uxel::bench::ramp_time {} {
    variable slew2080_in
    return [expr {$slew2080_in / 0.6}]
}

# ---- Cells -----------------------------------------------------------------

# A cell as the benches see it: kit, netlist, ports (subcircuit order), parts (port
# -> IN, OUT, VDD, VDDH, VSS, TIEHI or a held pin's name), rails (IN and OUT ->
# VDD or VDDH), held (pin -> {level rail}), role, drive.
proc uxel::bench::cell {name} {
    variable kit_cells
    variable held
    variable root
    if {[dict exists $kit_cells $name]} {
        set k [dict get $kit_cells $name]
        return [dict create kit 1 netlist [kit_file [dict get $k file]] ports [dict get $k ports] \
            parts [dict get $k parts] rails [dict get $k rails] held {} role [dict get $k role] drive 1]
    }
    if {[catch {uxel::registry::get $name} entry]} { error "unknown cell '$name'" }
    set role [dict get $entry role]
    if {$role ni {up-shifter down-shifter isolation}} { error "cell $name ($role) has no signal path to bench" }
    set data {}
    set h {}
    foreach pin [dict get $entry inputs] {
        if {[dict exists $held $pin]} {
            dict set h $pin [list [dict get $held $pin] [dict get $entry rails $pin]]
        } else {
            lappend data $pin
        }
    }
    set outs [dict get $entry outputs]
    if {[llength $data] != 1 || [llength $outs] != 1} {
        error "cell $name: not one data input and one output (inputs [dict get $entry inputs], outputs $outs)"
    }
    set in [lindex $data 0]
    set out [lindex $outs 0]
    set parts [dict create $in IN $out OUT]
    foreach s [dict get $entry supplies] { dict set parts $s $s }
    dict for {pin -} $h { dict set parts $pin $pin }
    set drive 1
    regexp {_x([0-9]+)$} $name -> drive
    return [dict create kit 0 netlist [file join $root build extracted $name.spice] \
        ports [dict get $entry ports] parts $parts held $h role $role drive $drive \
        rails [dict create IN [dict get $entry rails $in] OUT [dict get $entry rails $out]]]
}

proc uxel::bench::in_rail {name} { return [dict get [cell $name] rails IN] }
proc uxel::bench::out_rail {name} { return [dict get [cell $name] rails OUT] }

proc uxel::bench::load {name} {
    variable cload_unit
    return [expr {[dict get [cell $name] drive] * $cload_unit}]
}

# The netlist a cell's instance needs: the override (-netlist or SIGNOFF_NETLIST),
# else the build's or the kit's file. A missing file fails, naming what writes it.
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
        error "$name: netlist $path missing: the cell is not extracted yet (make extract)"
    }
    return $path
}

# The kit's file is included where it lies; our cell's is copied into the run
# folder DIR once, so every probe of a run sees the same netlist. Returns {path
# source mtime}.
proc uxel::bench::stage_netlist {name dir} {
    set src [netlist $name]
    set mtime [clock format [file mtime $src] -gmt 1 -format "%Y-%m-%d %H:%M:%S UTC"]
    if {[dict get [cell $name] kit]} { return [list $src $src $mtime] }
    file mkdir $dir
    set copy [file join $dir $name.spice]
    if {[file normalize $src] ne [file normalize $copy]} { file copy -force $src $copy }
    return [list [file normalize $copy] $src $mtime]
}

proc uxel::bench::set_netlist {name path} {
    variable netlist_override
    cell $name
    dict set netlist_override $name $path
}

proc uxel::bench::clear_netlists {} {
    variable netlist_override
    set netlist_override [dict create]
}

# One instance line: NETS maps IN, OUT, VDD, VDDH, VSS (and TIEHI, TIELO where
# used) to net names. A held pin goes to its rail's net (level 1) or VSS (level
# 0); HELD overrides its level. A part without a net fails.
proc uxel::bench::instance {inst_name cellname nets {held {}}} {
    set c [cell $cellname]
    set words [list $inst_name]
    foreach port [dict get $c ports] {
        set part [dict get $c parts $port]
        if {[dict exists $c held $part]} {
            lassign [dict get $c held $part] level rail
            if {[dict exists $held $part]} { set level [dict get $held $part] }
            set part [expr {$level ? $rail : "VSS"}]
        }
        if {![dict exists $nets $part]} { error "instance of $cellname: port $port ($part) left open" }
        lappend words [dict get $nets $part]
    }
    lappend words $cellname
    return [join $words " "]
}

# ---- ngspice output --------------------------------------------------------

# Numbers as ngspice prints them, and nothing else (no nan, inf, units or commas).
proc uxel::bench::number {text what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "$what: '$text' is not a number"
    }
    return [expr {double($text)}]
}

# Lines that stop a run: any error, failed measure or warning. A transient run
# must also report its data rows.
proc uxel::bench::check_log {text {transient 1}} {
    set bad {}
    foreach line [split $text \n] {
        if {[regexp -nocase {error|fail|warning|abort|too small|cannot|can't|not found|singular} $line]} {
            lappend bad [string trim $line]
        }
    }
    if {[llength $bad] > 0} {
        error "ngspice output: [join [lrange $bad 0 5] { | }]"
    }
    if {$transient && ![regexp -line {^No\. of Data Rows : [0-9]+} $text]} {
        error "ngspice output: no transient data rows (cut or empty output)"
    }
}

# Every .meas result line: "name = value" with optional "key= value" pairs. Each
# expected name must appear exactly once; a name not expected, a repeated one or
# a line that does not parse fails. Returns a dict name -> value.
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

# An ASCII raw file of one transient holding exactly the variables NAMES (time
# first, as ngspice names them): the header, then each point's index and time on
# one line and each further value on its own. A header line not known, another
# variable, a count that does not match, a point out of order or a garbled number
# fails. Returns one list of values a variable, in the order of NAMES.
proc uxel::bench::parse_raw {text names} {
    set lines [split $text \n]
    set i 0
    set head [dict create]
    while {$i < [llength $lines]} {
        set line [lindex $lines $i]
        incr i
        if {$line eq "Variables:"} { break }
        if {![regexp {^(Title|Date|Command|Plotname|Flags|Option|No\. Variables|No\. Points):\s*(.*)$} $line -> k v]} {
            error "raw file line $i: '$line' is no header line"
        }
        dict set head $k [string trim $v]
    }
    foreach k {Plotname Flags {No. Variables} {No. Points}} {
        if {![dict exists $head $k]} { error "raw file: header '$k' missing" }
    }
    if {[dict get $head Plotname] ne "Transient Analysis"} { error "raw file: plot '[dict get $head Plotname]', not a transient" }
    if {[dict get $head Flags] ne "real"} { error "raw file: flags '[dict get $head Flags]', not real" }
    set nvar [dict get $head {No. Variables}]
    set npts [dict get $head {No. Points}]
    set n [llength $names]
    if {$nvar ne $n} { error "raw file: $nvar variables, not $n ([join $names {, }])" }
    if {![string is integer -strict $npts] || $npts < 2} { error "raw file: point count '$npts'" }
    foreach name $names k [lsearch -all $names *] {
        set fields [regexp -all -inline {\S+} [lindex $lines $i]]
        incr i
        if {[lrange $fields 0 1] ne [list $k $name]} {
            error "raw file line $i: variable '[lindex $lines $i-1]', want '$k $name'"
        }
    }
    if {[lindex $lines $i] ne "Values:"} { error "raw file line [expr {$i + 1}]: no 'Values:'" }
    incr i

    set columns [lrepeat $n {}]
    set last -inf
    for {set p 0} {$p < $npts} {incr p} {
        while {$i < [llength $lines] && [string trim [lindex $lines $i]] eq ""} { incr i }
        set where "raw file point $p (line [expr {$i + 1}])"
        set first [regexp -all -inline {\S+} [lindex $lines $i]]
        if {$i + $n - 1 >= [llength $lines] || [llength $first] != 2} { error "$where: cut or garbled" }
        if {[lindex $first 0] ne $p} { error "$where: index '[lindex $first 0]'" }
        set values [list [lindex $first 1]]
        for {set k 1} {$k < $n} {incr k} {
            set fields [regexp -all -inline {\S+} [lindex $lines $i+$k]]
            if {[llength $fields] != 1} { error "$where: cut or garbled" }
            lappend values [lindex $fields 0]
        }
        foreach name $names value $values k [lsearch -all $names *] {
            lset columns $k end+1 [number $value "$where, $name"]
        }
        set t [lindex $columns 0 end]
        if {$t < $last} { error "$where: time goes back" }
        set last $t
        incr i $n
    }
    foreach line [lrange $lines $i end] {
        if {[string trim $line] ne ""} { error "raw file: text after point [expr {$npts - 1}]: '$line'" }
    }
    return $columns
}

# The value of a wave at AT, by linear interpolation
proc uxel::bench::value_at {t v at} {
    set n [llength $t]
    for {set i 1} {$i < $n} {incr i} {
        if {[lindex $t $i] >= $at} {
            set t0 [lindex $t $i-1]
            set t1 [lindex $t $i]
            if {$t1 == $t0} { return [lindex $v $i] }
            return [expr {[lindex $v $i-1] + ([lindex $v $i] - [lindex $v $i-1]) * ($at - $t0) / ($t1 - $t0)}]
        }
    }
    error "value_at: $at s is past the wave"
}

# ---- Files and runs --------------------------------------------------------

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

# A run's folder DIR: the kit's .spiceinit, the deck NAME.cir, no old NAME.log.
# A missing ngspice or .spiceinit fails.
proc uxel::bench::stage_run {dir name deck} {
    if {[auto_execok ngspice] eq ""} { error "ngspice not found on PATH" }
    set init [kit_file libs.tech/ngspice/.spiceinit]
    if {![file isfile $init]} { error "kit file $init missing" }
    file mkdir $dir
    file copy -force $init [file join $dir .spiceinit]
    write_file [file join $dir $name.cir] $deck
    file delete -force [file join $dir $name.log]
}

# The environment of every ngspice run. The kit is fixed (the environment may
# name another one), and each run has one thread.
proc uxel::bench::ngspice_env {} {
    return [list env PDK_ROOT=[pdk_root] PDK=ihp-sg13g2 OMP_NUM_THREADS=1]
}

# One ngspice run: DIR/NAME.cir beside a copy of the kit's .spiceinit (ngspice
# reads it from the current folder), one thread, output to DIR/NAME.log. Returns
# the output. A missing ngspice or .spiceinit, or a non-zero exit, fails.
proc uxel::bench::run_ngspice {dir name deck} {
    stage_run $dir $name $deck
    set log [file join $dir $name.log]
    set env [ngspice_env]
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

# Several ngspice runs, at most JOBS at once: RUNS is a list of {dir name deck},
# each run as run_ngspice makes it, in its own folder. Every started run is waited
# for. Returns the outputs in the order of RUNS; a missing tool or a run that
# exits non-zero fails, naming the first such run.
proc uxel::bench::run_ngspice_jobs {jobs runs} {
    variable job
    if {![string is integer -strict $jobs] || $jobs < 1} { error "ngspice jobs: '$jobs' is not a count" }
    set dirs {}
    foreach r $runs {
        lassign $r dir name deck
        set dir [file normalize $dir]
        if {$dir in $dirs} { error "ngspice jobs: two runs in $dir" }
        lappend dirs $dir
        stage_run $dir $name $deck
    }

    array unset job
    set job(running) 0
    set job(ended) 0
    set next 0
    set count [llength $runs]
    set env [ngspice_env]
    while {$job(ended) < $count} {
        while {$next < $count && $job(running) < $jobs} {
            lassign [lindex $runs $next] - name
            set dir [lindex $dirs $next]
            set here [pwd]
            cd $dir
            try {
                set rc [catch {open |[list {*}$env ngspice -b $name.cir < /dev/null 2>@1] r} chan]
            } finally {
                cd $here
            }
            if {$rc} {
                set job($next) [list 1 "ngspice did not run: $chan" ""]
                incr job(ended)
            } else {
                set job(buffer,$next) ""
                fconfigure $chan -blocking 0
                fileevent $chan readable [list uxel::bench::job_output $chan $next [file join $dir $name.log]]
                incr job(running)
            }
            incr next
        }
        if {$job(running) > 0} { vwait [namespace current]::job(ended) }
    }

    set out {}
    for {set k 0} {$k < $count} {incr k} {
        lassign $job($k) failed msg text
        if {$failed} { error $msg }
        lappend out $text
    }
    array unset job
    return $out
}

# A run's output as it comes; at its end the log is written and the exit status
# kept in job(INDEX) as {failed message output}
proc uxel::bench::job_output {chan index log} {
    variable job
    append job(buffer,$index) [read $chan]
    if {![eof $chan]} { return }
    fconfigure $chan -blocking 1
    set failed [catch {close $chan} msg opts]
    set text $job(buffer,$index)
    unset job(buffer,$index)
    write_file $log $text
    if {$failed} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set msg "ngspice exited with status [lindex $code 2] (see $log)"
        } else {
            set msg "ngspice did not finish: $msg"
        }
    }
    set job($index) [list $failed $msg $text]
    incr job(running) -1
    incr job(ended)
}

# The control block every deck ends with: one thread, a fixed seed, one run.
proc uxel::bench::control {{extra {}}} {
    set lines [list .control "set num_threads=1" "set rndseed=1" run]
    foreach l $extra { lappend lines $l }
    lappend lines quit .endc .end
    return [join $lines \n]
}

proc uxel::bench::sci {x} { return [format %.9e $x] }

# ---- Results ---------------------------------------------------------------

# A committed figure file: comment lines, one line 'run TEXT' and rows of
# NWORDS words. Returns {run TEXT rows {{LINE WORDS} ...}}. A second run line,
# none, or a row of another count fails, naming the row's FORM.
proc uxel::bench::read_records {path nwords form} {
    set run ""
    set rows {}
    set n 0
    foreach line [split [read_file $path] \n] {
        incr n
        if {[regexp {^\s*(#.*)?$} $line]} { continue }
        if {[regexp {^run\s+(\S.*)$} $line -> text]} {
            if {$run ne ""} { error "$path:$n: second run line" }
            set run [string trim $text]
            continue
        }
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] != $nwords} { error "$path:$n: '$line' is not $form" }
        lappend rows [list $n $w]
    }
    if {$run eq ""} { error "$path: no run line" }
    return [dict create run $run rows $rows]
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
        set dirty " (uncommitted changes)"
    }
    return "git $commit$dirty"
}

# The run a result comes from: its command, commit and date.
proc uxel::bench::run_record {command} {
    return [dict create command $command commit [git_line] \
        date [clock format [clock seconds] -gmt 1 -format "%Y-%m-%d %H:%M UTC"]]
}

# ---- Command line ----------------------------------------------------------

# The words CELL CORNER -dir DIR ?-netlist PATH? of a characterisation script,
# as {cell corner opts}. A wrong count, an unknown option or no -dir fails with
# USAGE.
proc uxel::bench::cell_corner_args {argv usage} {
    if {[llength $argv] < 2 || [llength $argv] % 2 != 0} { error $usage }
    lassign $argv cellname corner
    set opts [dict create -dir "" -netlist ""]
    foreach {k v} [lrange $argv 2 end] {
        if {![dict exists $opts $k]} { error "unknown option $k\n$usage" }
        dict set opts $k $v
    }
    if {[dict get $opts -dir] eq ""} { error $usage }
    return [list $cellname $corner $opts]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    switch -- [lindex $::argv 0] {
        corners {
            if {[catch {uxel::bench::corner_names} names]} {
                puts stderr "benches: $names"
                exit 1
            }
            puts $names
        }
        process {
            # the one corner of a process (tt, ss)
            set want [lindex $::argv 1]
            if {[catch {uxel::bench::corner_names} names]} {
                puts stderr "benches: $names"
                exit 1
            }
            set found [lmap n $names { expr {[dict get [uxel::bench::corner $n] process] eq $want ? $n : [continue]} }]
            if {[llength $found] != 1} {
                puts stderr "benches: [llength $found] corners of process '$want', not 1"
                exit 1
            }
            puts [lindex $found 0]
        }
        default {
            puts stderr "usage: tclsh benches/common.tcl corners | process tt|ss"
            exit 2
        }
    }
}
