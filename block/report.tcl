# ============================================================================
# report.tcl: datasheet of the routed block
# ============================================================================

source [file join [file dirname [file normalize [info script]]] vddh.tcl]
source [file join $uxel::block::root benches common.tcl]
source [file join $uxel::block::root block lanes.tcl]
source [file join $uxel::block::root block density.tcl]

namespace eval uxel::blockreport {
    variable here [file dirname [file normalize [info script]]]

    # Figures of report_db.tcl and report_sta.tcl: key -> {once number | once
    # word | many MIN_ARGUMENTS}
    variable db_keys {
        die_width_um  {once number}
        die_height_um {once number}
        die_um2       {once number}
        core_um2      {once number}
        cell_um2      {once number}
        fill_um2      {once number}
        rows          {many 2}
        count         {many 2}
        port          {many 3}
        stacked       {many 2}
        supply        {many 3}
        wires         {once word}
    }
    variable sta_keys {
        shifters     {once number}
        period       {once number}
        setup_slack  {once number}
        setup_from   {once word}
        setup_to     {once word}
        setup_worst  {once number}
        hold_slack   {once number}
        hold_from    {once word}
        hold_to      {once word}
        hold_worst   {once number}
    }
    variable run_keys {command commit date flow_s threads machine_cores}

    # block/density.txt of make density
    variable density_keys {
        lanes       {once number}
        uxel_limit  {once number}
        uxel_final  {once number}
        uxel_low    {once number}
        uxel_high   {once number}
        uxel_runs   {once number}
        uxel_probes {once word}
        kit_limit   {once number}
        kit_final   {once number}
        kit_low     {once number}
        kit_high    {once number}
        kit_runs    {once number}
        kit_probes  {once word}
        gap         {once number}
        final_gap   {once number}
        addon       {once number}
        threads     {once number}
        density_s   {once number}
        command     {once word}
        commit      {once word}
        date        {once word}
    }
    variable density_file [file join $uxel::block::root block density.txt]
}

# ---- Parsing ---------------------------------------------------------------

# A plain decimal number. Tcl's own test also takes Inf and NaN, which is the
# slack of an unconstrained path.
proc uxel::blockreport::finite {value} {
    return [regexp {^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

# Lines of "key value ..." as SPEC allows them. A "many" key maps to a list of
# argument lists. An unknown key, a bad value or a missing key fails.
proc uxel::blockreport::parse_figures {text spec what} {
    set out [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} { continue }
        if {[catch {llength $line}]} { error "$what line $number is not a list: '$line'" }
        set key [lindex $line 0]
        set arguments [lrange $line 1 end]
        if {![dict exists $spec $key]} { error "$what line $number: unknown figure '$key'" }
        lassign [dict get $spec $key] kind form
        if {$kind eq "once"} {
            if {[dict exists $out $key]} { error "$what line $number: '$key' given twice" }
            if {[llength $arguments] != 1} { error "$what line $number: '$key' needs one value" }
            set value [lindex $arguments 0]
            if {$form eq "number" && ![finite $value]} {
                error "$what line $number: '$key' is '$value', not a number"
            }
            dict set out $key $value
        } else {
            if {[llength $arguments] < $form} { error "$what line $number: '$key' needs $form values" }
            dict lappend out $key $arguments
        }
    }
    foreach key [dict keys $spec] {
        if {![dict exists $out $key]} { error "$what: no '$key'" }
    }
    return $out
}

# Total routed length (um) and net count of report_wire_length -file.
proc uxel::blockreport::parse_wires {text} {
    set total 0.0
    set nets 0
    set lines [split [string trim $text] \n]
    if {[string trim [lindex $lines 0]] ne "tool net total_wl #pins"} {
        error "wire lengths: the first line is not the header 'tool net total_wl #pins'"
    }
    foreach line [lrange $lines 1 end] {
        if {![regexp {^drt: (\S+) ([0-9.eE+-]+) ([0-9]+)\s*$} $line -> net length pins]
            || ![string is double -strict $length]} {
            error "wire lengths: unread line '$line'"
        }
        set total [expr {$total + $length}]
        incr nets
    }
    if {$nets == 0} { error "wire lengths: no routed net" }
    return [list $total $nets]
}

# The run record that make block writes: one "key value" line a key.
proc uxel::blockreport::parse_run {text} {
    variable run_keys
    set out [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} { continue }
        if {![regexp {^(\S+) (.+)$} $line -> key value]} { error "run record: unread line '$line'" }
        if {$key ni $run_keys} { error "run record: unknown key '$key'" }
        if {[dict exists $out $key]} { error "run record: '$key' given twice" }
        dict set out $key [string trim $value]
    }
    foreach key $run_keys {
        if {![dict exists $out $key]} { error "run record: no '$key'" }
    }
    foreach key {flow_s threads machine_cores} {
        if {![string is integer -strict [dict get $out $key]]} {
            error "run record: $key is '[dict get $out $key]', not a whole number"
        }
    }
    return $out
}

# The density record after its comment lines. Both gaps must be the kit-only
# figure less the uxel one, and each final utilisation that of the one passing
# run at its limit.
proc uxel::blockreport::parse_density {text what} {
    variable density_keys
    set lines [lmap line [split $text \n] { if {[string match "#*" $line]} continue; set line }]
    set out [parse_figures [join $lines \n] $density_keys $what]
    if {[dict get $out gap] != [dict get $out kit_limit] - [dict get $out uxel_limit]} {
        error "$what: gap [dict get $out gap] is not [dict get $out kit_limit] - [dict get $out uxel_limit]"
    }
    if {[dict get $out final_gap] != [dict get $out kit_final] - [dict get $out uxel_final]} {
        error "$what: final_gap [dict get $out final_gap] is not [dict get $out kit_final] - [dict get $out uxel_final]"
    }
    foreach block {uxel kit} {
        check_probes $out $block $what
    }
    return $out
}

# The runs of one search: {setting pass|fail final} each, final a whole
# percent or none after a failed run.
proc uxel::blockreport::check_probes {density block what} {
    set probes [dict get $density ${block}_probes]
    set runs   [dict get $density ${block}_runs]
    if {[catch {llength $probes} count] || $count != $runs} {
        error "$what: ${block}_probes does not hold ${block}_runs ($runs) runs"
    }
    foreach probe $probes {
        if {[catch {llength $probe} count] || $count != 3} {
            error "$what: ${block}_probes: run '$probe' is not {setting outcome final}"
        }
        lassign $probe setting outcome final
        if {$outcome ni {pass fail} || [catch {uxel::density::check_percent $setting; uxel::density::check_final $final $outcome}]} {
            error "$what: ${block}_probes: run '$probe' is not {setting pass|fail final}"
        }
    }
    set limit [dict get $density ${block}_limit]
    set final [dict get $density ${block}_final]
    if {[catch {uxel::density::final_at $probes $limit} found] || $found != $final} {
        error "$what: ${block}_final $final is not the final utilisation of one passing run at ${block}_limit $limit"
    }
}

# ---- Corners ---------------------------------------------------------------

# The kit's stdcell Liberty of a corner: sg13g2_stdcell_{typ,slow}_VDD_TEMP.lib
proc uxel::blockreport::kit_lib {corner} {
    set names {tt typ ss slow ff fast}
    set process [dict get $corner process]
    if {![dict exists $names $process]} { error "corner [dict get $corner name]: no kit Liberty for process '$process'" }
    set vdd  [string map {. p} [format %.2fV [dict get $corner vdd]]]
    set temp [string map {- m} [format %dC [expr {round([dict get $corner temp])}]]]
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib \
        sg13g2_stdcell_[dict get $names $process]_${vdd}_$temp.lib]
    if {![file readable $path]} { error "corner [dict get $corner name]: kit Liberty $path is not readable" }
    return $path
}

proc uxel::blockreport::uxel_lib {corner} {
    set path [file join $uxel::block::root lib uxel_[dict get $corner name].lib]
    if {![file readable $path]} { error "corner [dict get $corner name]: Liberty $path is not readable" }
    return $path
}

# ---- Ports -----------------------------------------------------------------

# {name direction type} triples, bus bits folded into name[high:low]
# Instances of a uxel master under a rail via stack, from the "stacked" lines
proc uxel::blockreport::stacked_count {db name} {
    set found {}
    foreach entry [dict get $db stacked] {
        if {[lindex $entry 0] eq $name} { lappend found [lindex $entry 1] }
    }
    if {[llength $found] != 1 || ![string is integer -strict [lindex $found 0]] || [lindex $found 0] < 0} {
        error "figures: 'stacked $name' is given [llength $found] times or is no count ($found)"
    }
    return [lindex $found 0]
}

proc uxel::blockreport::fold_ports {ports} {
    set buses [dict create]
    set out {}
    foreach port $ports {
        lassign $port name direction type
        if {[regexp {^(.+)\[([0-9]+)\]$} $name -> base bit]} {
            dict lappend buses [list $base $direction $type] $bit
        } else {
            lappend out [list $name $direction $type]
        }
    }
    dict for {key bits} $buses {
        lassign $key base direction type
        set bits [lsort -integer $bits]
        if {[llength $bits] != [lindex $bits end] - [lindex $bits 0] + 1} {
            error "bus $base has gaps: bits $bits"
        }
        lappend out [list "$base\[[lindex $bits end]:[lindex $bits 0]\]" $direction $type]
    }
    return [lsort -index 0 $out]
}

# ---- Tools -----------------------------------------------------------------

proc uxel::blockreport::read_file {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# Runs a tool on a script with env settings; its output goes to LOG.
proc uxel::blockreport::run {log settings command} {
    foreach {name value} $settings { set ::env($name) $value }
    set rc [catch {exec {*}$command > $log 2>@1} message]
    foreach {name value} $settings { unset ::env($name) }
    if {$rc} { error "[lindex $command 0] failed ($message), see $log" }
}

# ---- Tables ----------------------------------------------------------------

proc uxel::blockreport::row {values} {
    return "| [join $values { | }] |"
}

proc uxel::blockreport::head {names} {
    return "[row $names]\n[row [lrepeat [llength $names] ---]]"
}

proc uxel::blockreport::ns {value} { return [format %.3f $value] }

# ---- Datasheet -------------------------------------------------------------

proc uxel::blockreport::build {db wires timing run density results} {
    lassign $wires wirelength nets
    set counts [dict create]
    foreach entry [dict get $db count] { dict set counts [lindex $entry 0] [lindex $entry 1] }
    set lanes [expr {[dict exists $counts uxel_lsup_x1] ? [dict get $counts uxel_lsup_x1] : 0}]
    set corners [dict keys $timing]
    set first [dict get $timing [lindex $corners 0]]

    set out {}
    lappend out "<!-- Generated by `make block` (block/report.tcl, from $results). Do not edit. -->"
    lappend out "# uxel routed block"
    lappend out ""
    lappend out "The block uxel_block places the uxel row cells beside the kit's sg13g2_dfrbpq_1 flip-flops and is routed by OpenROAD-flow-scripts on platform ihp-sg13g2. Each of its $lanes lanes runs from a launch flop through uxel_isoand_x1 and uxel_lsup_x1 onto a 3.3 V net, and back through uxel_lsdn_x1 into a capture flop. A further flop holds the isolation enable of every lane. The netlist block/uxel_block.v is written by block/lanes.tcl, and the constraints are block/uxel_block.sdc with a [ns [dict get $first period]] ns clock. Every figure in sections 1 to 6 comes from the run of section 7, and section 8 from its own run."
    lappend out ""

    # Ports
    lappend out "## 1. Ports"
    lappend out ""
    lappend out "The block has these ports:"
    lappend out ""
    lappend out [head {port direction type}]
    foreach port [fold_ports [dict get $db port]] { lappend out [row $port] }
    lappend out ""

    # Supplies
    lappend out "## 2. Supplies"
    lappend out ""
    lappend out "VDD and VSS form the platform's grid of Metal1 rails and TopMetal rings and straps. VDDH is a secondary power net of the core domain: Metal3 straps over the VDDH pins of both row flips, a TopMetal1 strap and its own ring, which carries the block pin. The flow stops at the power grid step if a VDDH pin is off the VDDH net, and after placement if no strap reaches one (check_power_grid). The supply nets hold these instance pins and shapes:"
    lappend out ""
    lappend out [head {net type "instance pins" "layers with grid shapes"}]
    foreach supply [dict get $db supply] {
        lassign $supply net type pins
        lappend out [row [list $net $type $pins [join [lrange $supply 3 end] {, }]]]
    }
    lappend out ""

    # Area
    lappend out "## 3. Area"
    lappend out ""
    lappend out "The utilisation is the cell area over the core area. Fill cells (the kit's fill and decap cells and uxel_filldh) count in neither."
    lappend out ""
    lappend out [head {figure value}]
    lappend out [row [list "die size" "[format %.2f [dict get $db die_width_um]] x [format %.2f [dict get $db die_height_um]] um"]]
    lappend out [row [list "die area" "[format %.1f [dict get $db die_um2]] um2"]]
    lappend out [row [list "core area" "[format %.1f [dict get $db core_um2]] um2"]]
    lappend out [row [list "cell area" "[format %.1f [dict get $db cell_um2]] um2"]]
    lappend out [row [list "fill area" "[format %.1f [dict get $db fill_um2]] um2"]]
    lappend out [row [list "utilisation" "[format %.1f [expr {100.0 * [dict get $db cell_um2] / [dict get $db core_um2]}]] %"]]
    foreach entry [lsort -index 0 [dict get $db rows]] {
        lappend out [row [list "rows of site [lindex $entry 0]" [lindex $entry 1]]]
    }
    lappend out ""

    # Cells
    lappend out "## 4. Cells"
    lappend out ""
    lappend out "uxel_tapdh stands at both ends of every uxel_dh row and nowhere else, because every uxel cell and kit cell ties its own wells and the kit's latch-up rules (LU.a, LU.b) pass on the block without periodic taps. uxel_filldh fills each gap of one site over a whole uxel_dh row, and the kit's fill and decap cells fill the rest. The platform's grid drops a Metal1-to-TopMetal1 via stack wherever a rail crosses a TopMetal1 strap, before placement, so a cell can land under one anywhere along its rails. The routed block holds these instances, by master, with the number of uxel instances under such a stack:"
    lappend out ""
    lappend out [head {master role count "under a rail via stack"}]
    set uxel [uxel::registry::names]
    set total 0
    foreach name [concat $uxel [lsort [lmap m [dict keys $counts] { if {$m in $uxel} continue; set m }]]] {
        set n [expr {[dict exists $counts $name] ? [dict get $counts $name] : 0}]
        set role [expr {$name in $uxel ? [uxel::registry::get $name role] : "kit"}]
        set under [expr {$name in $uxel ? [stacked_count $db $name] : ""}]
        lappend out [row [list $name $role $n $under]]
        incr total $n
    }
    lappend out [row [list total "" $total ""]]
    lappend out ""

    # Wiring
    lappend out "## 5. Wiring"
    lappend out ""
    lappend out "The detailed router's wires (report_wire_length) add up as follows:"
    lappend out ""
    lappend out [head {figure value}]
    lappend out [row [list "routed signal nets" $nets]]
    lappend out [row [list "wirelength" "[format %.1f $wirelength] um"]]
    lappend out ""

    # Timing
    lappend out "## 6. Timing"
    lappend out ""
    lappend out "OpenSTA (sta) times the final netlist (6_final.v) with the flow's SDC (6_final.sdc) and the parasitics that OpenRCX extracted at the end of the flow (6_final.spef). The extraction uses the platform's typical RC rules at both corners. Each corner reads the project's Liberty of that corner and the kit's stdcell Liberty of the same corner. Slack through the shifters is the worst over every path that passes a pin of uxel_lsup_x1 or uxel_lsdn_x1. The block's worst slack over all paths is given beside it."
    lappend out ""
    lappend out [head {corner "Liberty" "setup slack through shifters" "setup path" "hold slack through shifters" "hold path" "block setup slack" "block hold slack"}]
    dict for {corner t} $timing {
        lappend out [row [list $corner [join [lmap lib [dict get $t libs] {file tail $lib}] ", "] \
            "[ns [dict get $t setup_slack]] ns" "[dict get $t setup_from] to [dict get $t setup_to]" \
            "[ns [dict get $t hold_slack]] ns" "[dict get $t hold_from] to [dict get $t hold_to]" \
            "[ns [dict get $t setup_worst]] ns" "[ns [dict get $t hold_worst]] ns"]]
    }
    lappend out ""

    # Run
    lappend out "## 7. Run"
    lappend out ""
    lappend out "The figures come from this run:"
    lappend out ""
    lappend out [head {item value}]
    lappend out [row [list command "`[dict get $run command]`"]]
    lappend out [row [list commit [dict get $run commit]]]
    lappend out [row [list date [dict get $run date]]]
    lappend out [row [list "flow wall time (synthesis to final GDS)" "[dict get $run flow_s] s"]]
    lappend out [row [list "flow threads (NUM_CORES)" [dict get $run threads]]]
    lappend out [row [list "machine cores" [dict get $run machine_cores]]]
    lappend out ""

    # Density
    set lanes [dict get $density lanes]
    set swaps {}
    foreach {suffix stage} $uxel::lanes::stages {
        set kit [lindex [dict get $uxel::lanes::kit_stages $suffix] 0]
        if {$kit ne [lindex $stage 0]} { lappend swaps "$kit for [lindex $stage 0]" }
    }
    lappend out "## 8. Placement density"
    lappend out ""
    lappend out "`make density` finds the highest CORE_UTILIZATION, in whole percent, at which detailed placement legalises the block (no DPL-0036), and the same for a kit-only twin of $lanes lanes. The twin has a kit core cell of the same function in place of each uxel cell: [join $swaps {, }]. It keeps its buffers and their nets dont_touch, as the block keeps its shifters, and uses the platform's own tracks, tapcell step and power grid. Each search runs both ends of its range first and then halves the range, so it assumes that the outcome changes once within it. Every run goes only as far as detailed placement, in its own folder under build/density, and runs the flow as `make block` does, with the flow's port buffers. Global placement aims at the density lower bound plus [dict get $density addon] of the remaining space (PLACE_DENSITY_LB_ADDON). No step up to detailed placement draws on a random seed."
    lappend out ""
    lappend out "Each limit is given in two measures. The CORE_UTILIZATION setting is the floorplan's input, from which it sizes the core for the cell area of the netlist as read. The final utilisation is the cell area over the core area after detailed placement, before fill. It counts the taps and every buffer that the flow has inserted by then, port buffers included, and OpenROAD reports it in whole percent (report_design_area in the detailed placement log). It is the measure of section 3, although the routed block also carries the cells that later steps add. The limits as CORE_UTILIZATION settings are:"
    lappend out ""
    lappend out [head {block "CORE_UTILIZATION limit" "range searched" runs}]
    lappend out [row [list "uxel_block, $lanes lanes" "[dict get $density uxel_limit] %" "[dict get $density uxel_low] to [dict get $density uxel_high] %" [dict get $density uxel_runs]]]
    lappend out [row [list "kit-only twin, $lanes lanes" "[dict get $density kit_limit] %" "[dict get $density kit_low] to [dict get $density kit_high] %" [dict get $density kit_runs]]]
    lappend out [row [list "gap" "[dict get $density gap] points" "" ""]]
    lappend out ""
    lappend out "The final utilisation of the run at each limit is:"
    lappend out ""
    lappend out [head {block "final utilisation at the limit"}]
    lappend out [row [list "uxel_block, $lanes lanes" "[dict get $density uxel_final] %"]]
    lappend out [row [list "kit-only twin, $lanes lanes" "[dict get $density kit_final] %"]]
    lappend out [row [list "gap" "[dict get $density final_gap] points"]]
    lappend out ""
    lappend out "The limits come from this run:"
    lappend out ""
    lappend out [head {item value}]
    lappend out [row [list command "`[dict get $density command]`"]]
    lappend out [row [list commit [dict get $density commit]]]
    lappend out [row [list date [dict get $density date]]]
    lappend out [row [list "wall time of both searches" "[dict get $density density_s] s"]]
    lappend out [row [list "threads a flow (NUM_CORES)" [dict get $density threads]]]
    lappend out ""
    return [join $out \n]
}

# ---- Command line ----------------------------------------------------------

# tclsh block/report.tcl RESULTS RUN OUT: RESULTS is the flow's results folder,
# RUN the run record; the datasheet goes to OUT and the tool logs beside RUN.
proc uxel::blockreport::main {argv} {
    variable here
    variable db_keys
    variable sta_keys
    variable density_file
    if {[llength $argv] != 3} { error "usage: tclsh block/report.tcl RESULTS RUN OUT" }
    lassign $argv results runfile outfile
    foreach name {6_final.odb 6_final.v 6_final.sdc 6_final.spef} {
        if {![file readable [file join $results $name]]} { error "no [file join $results $name]" }
    }
    set run [parse_run [read_file $runfile]]
    if {![file readable $density_file]} { error "no $density_file: run make density" }
    set density [parse_density [read_file $density_file] $density_file]
    set work [file join [file dirname $runfile] report]
    file mkdir $work

    # Database
    set figures [file join $work db.txt]
    run [file join $work db.log] [list UXEL_ODB [file join $results 6_final.odb] UXEL_FIGURES $figures] \
        [list openroad -no_init -exit [file join $here report_db.tcl]]
    set db [parse_figures [read_file $figures] $db_keys $figures]
    set wires [parse_wires [read_file [dict get $db wires]]]

    # Timing, corner by corner
    set timing [dict create]
    foreach name [uxel::bench::corner_names] {
        set corner [uxel::bench::corner $name]
        set libs [list [kit_lib $corner] [uxel_lib $corner]]
        set figures [file join $work sta_$name.txt]
        run [file join $work sta_$name.log] [list UXEL_LIBS $libs \
            UXEL_NETLIST [file join $results 6_final.v] UXEL_SDC [file join $results 6_final.sdc] \
            UXEL_SPEF [file join $results 6_final.spef] UXEL_SHIFTERS [uxel::block::shifters] \
            UXEL_FIGURES $figures] [list sta -no_init -exit [file join $here report_sta.tcl]]
        dict set timing $name [dict merge [parse_figures [read_file $figures] $sta_keys $figures] [dict create libs $libs]]
    }

    set text [build $db $wires $timing $run $density $results]
    set f [open $outfile.tmp w]
    puts -nonewline $f $text
    close $f
    file rename -force $outfile.tmp $outfile
    puts "block report: $outfile"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {uxel::blockreport::main $::argv} message]} {
        puts stderr "block report: $message"
        exit 1
    }
}
