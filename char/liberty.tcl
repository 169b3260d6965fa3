# ============================================================================
# liberty.tcl: writes one corner's Liberty from characterisation results
# ============================================================================
#
# tclsh char/liberty.tcl CORNER OUT.lib RESULT_DIR
# RESULT_DIR holds CELL/CELL.char (char/char.tcl) for every registry cell with devices.

source [file join [file dirname [file normalize [info script]]] char.tcl]

namespace eval uxel::liberty {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable indent "  "
}

# ---- Views -----------------------------------------------------------------

# Cell area (um2) from the committed LEF's SIZE line.
proc uxel::liberty::area {cellname} {
    variable root
    set path [file join $root lef $cellname.lef]
    set text [uxel::bench::read_file $path]
    if {![regexp -line {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $text -> w h]} {
        error "$path: no SIZE line"
    }
    set w [uxel::bench::number $w "$path SIZE width"]
    set h [uxel::bench::number $h "$path SIZE height"]
    return [format %.4f [expr {$w * $h}]]
}

# The lowest and highest value of a supply over the locked corners.
proc uxel::liberty::rail_range {rail} {
    set values {}
    foreach c [uxel::bench::corner_names] { lappend values [uxel::bench::rail_volts $c $rail] }
    return [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

# A result file of char/char.tcl for CELLNAME at CORNER; any other cell, corner
# or status, or contents that check_char refuses, fail.
proc uxel::liberty::read_char {dir cellname corner} {
    set path [file join $dir $cellname $cellname.char]
    set r [uxel::bench::read_result $path]
    foreach {k v} [list status ok cell $cellname corner $corner] {
        if {![dict exists $r $k] || [dict get $r $k] ne $v} { error "$path: $k is not $v" }
    }
    foreach k {arcs pins leakage} {
        if {![dict exists $r $k]} { error "$path: no $k" }
    }
    if {[catch {check_char $cellname $r} msg]} { error "$path: $msg" }
    return $r
}

# The contents of result R: the registry's arcs of CELLNAME, once each with
# their sense; every table a row of numbers a slew, a number a load, over a
# rising index; both capacitances of each input above 0; the leakage of each
# input vector.
proc uxel::liberty::check_char {cellname r} {
    set want [uxel::char::arcs $cellname]
    set arcs [dict get $r arcs]
    if {[llength $arcs] != [llength $want]} {
        error "[llength $arcs] arcs, the registry gives [llength $want]"
    }
    foreach w $want a $arcs {
        set name "[dict get $w pin]->[dict get $w out]"
        if {[catch {dict size $a}]} { error "arc $name is not a key-value list" }
        foreach k {pin out sense slews loads tables} {
            if {![dict exists $a $k]} { error "arc $name has no $k" }
        }
        foreach k {pin out sense} {
            if {[dict get $a $k] ne [dict get $w $k]} { error "arc $name: $k is '[dict get $a $k]', not [dict get $w $k]" }
        }
        foreach axis {slews loads} {
            set prev ""
            foreach x [dict get $a $axis] {
                set x [uxel::bench::number $x "arc $name $axis"]
                if {$prev ne "" && $x <= $prev} { error "arc $name: $axis do not rise" }
                set prev $x
            }
            if {$prev eq ""} { error "arc $name: no $axis" }
        }
        set rows [llength [dict get $a slews]]
        set cols [llength [dict get $a loads]]
        foreach t {rise_delay fall_delay rise_slew fall_slew rise_energy fall_energy} {
            if {![dict exists $a tables $t]} { error "arc $name has no $t table" }
            set table [dict get $a tables $t]
            if {[llength $table] != $rows} { error "arc $name $t: [llength $table] rows, not $rows" }
            foreach row $table {
                if {[llength $row] != $cols} { error "arc $name $t: a row of [llength $row] values, not $cols" }
                foreach v $row { uxel::bench::number $v "arc $name $t" }
            }
        }
    }
    foreach pin [uxel::registry::get $cellname inputs] {
        foreach k {rise_capacitance fall_capacitance} {
            if {![dict exists $r pins $pin $k]} { error "pin $pin has no $k" }
            if {[uxel::bench::number [dict get $r pins $pin $k] "pin $pin $k"] <= 0} {
                error "pin $pin $k [dict get $r pins $pin $k] is not above 0"
            }
        }
    }
    set states [lmap v [uxel::char::vectors [uxel::registry::get $cellname inputs]] {uxel::char::when $v}]
    if {[lsort [dict keys [dict get $r leakage]]] ne [lsort $states]} {
        error "leakage states '[dict keys [dict get $r leakage]]' are not '$states'"
    }
    dict for {state p} [dict get $r leakage] { uxel::bench::number $p "leakage $state" }
}

# ---- Writing ---------------------------------------------------------------

proc uxel::liberty::num {x} {
    set v [uxel::bench::number $x "table value"]
    set s [format %.6g $v]
    if {$s eq "-0"} { set s 0 }
    return $s
}

proc uxel::liberty::row {values} {
    return [join [lmap v $values {num $v}] ", "]
}

# A table group NAME (TEMPLATE) at depth D over the arc's own index.
proc uxel::liberty::table {d name template slews loads rows} {
    variable indent
    set i [string repeat $indent $d]
    set lines [list "$i$name ($template) \{" \
        "$i$indent\index_1 (\"[row $slews]\");" \
        "$i$indent\index_2 (\"[row $loads]\");" \
        "$i${indent}values ( \\"]
    set n [llength $rows]
    foreach r $rows k [lsearch -all $rows *] {
        lappend lines "$i$indent$indent\"[row $r]\"[expr {$k < $n - 1 ? ", \\" : " \\"}]"
    }
    lappend lines "$i$indent);" "$i\}"
    return $lines
}

proc uxel::liberty::pg_pins {d cellname} {
    variable indent
    set i [string repeat $indent $d]
    set lines {}
    foreach s [uxel::registry::get $cellname supplies] {
        set type [expr {$s eq "VSS" ? "primary_ground" : "primary_power"}]
        lappend lines "${i}pg_pin ($s) \{" "$i${indent}voltage_name : $s;" "$i${indent}pg_type : $type;"
        if {$s eq "VDD"} { lappend lines "$i${indent}std_cell_main_rail : true;" }
        lappend lines "$i\}"
    }
    return $lines
}

# The cell group of a cell with devices, from its result R.
proc uxel::liberty::logic_cell {cellname r} {
    variable indent
    set entry [uxel::registry::get $cellname]
    set role [dict get $entry role]
    set rails [dict get $entry rails]
    set i1 $indent
    set i2 [string repeat $indent 2]
    set i3 [string repeat $indent 3]
    set lines [list "${i1}cell ($cellname) \{" "${i2}area : [area $cellname];"]

    # level shifter and isolation attributes
    switch -- $role {
        up-shifter - down-shifter {
            set in [lindex [dict get $entry inputs] 0]
            set out [lindex [dict get $entry outputs] 0]
            lassign [rail_range [dict get $rails $in]] ilo ihi
            lassign [rail_range [dict get $rails $out]] olo ohi
            lappend lines "${i2}is_level_shifter : true;" \
                "${i2}level_shifter_type : [expr {$role eq "up-shifter" ? "LH" : "HL"}];" \
                "${i2}input_voltage_range ([num $ilo], [num $ihi]);" \
                "${i2}output_voltage_range ([num $olo], [num $ohi]);"
        }
        isolation { lappend lines "${i2}is_isolation_cell : true;" }
    }
    lappend lines {*}[pg_pins 2 $cellname]

    # leakage per input state (pW), the mean as the cell's
    set leak [dict get $r leakage]
    set sum 0.0
    dict for {when p} $leak { set sum [expr {$sum + $p * 1e12}] }
    lappend lines "${i2}cell_leakage_power : [num [expr {$sum / [dict size $leak]}]];"
    dict for {when p} $leak {
        lappend lines "${i2}leakage_power () \{" "${i3}when : \"$when\";" "${i3}value : [num [expr {$p * 1e12}]];" "${i2}\}"
    }

    # input pins
    set max_slew 0
    foreach a [dict get $r arcs] { set max_slew [expr {max($max_slew, [lindex [dict get $a slews] end])}] }
    foreach pin [dict get $entry inputs] {
        set p [dict get $r pins $pin]
        set cr [dict get $p rise_capacitance]
        set cf [dict get $p fall_capacitance]
        lappend lines "${i2}pin ($pin) \{" "${i3}direction : input;" \
            "${i3}related_power_pin : [power_pin $cellname $pin];" "${i3}related_ground_pin : VSS;"
        if {[dict get $rails $pin] ne [power_pin $cellname $pin]} {
            lappend lines "${i3}input_signal_level : [dict get $rails $pin];"
        }
        switch -- $role {
            up-shifter - down-shifter { lappend lines "${i3}level_shifter_data_pin : true;" }
            isolation {
                if {$pin eq "ISO"} {
                    lappend lines "${i3}isolation_cell_enable_pin : true;"
                } else {
                    lappend lines "${i3}isolation_cell_data_pin : true;"
                }
            }
        }
        lappend lines "${i3}capacitance : [num [expr {($cr + $cf) / 2}]];" \
            "${i3}rise_capacitance : [num $cr];" "${i3}fall_capacitance : [num $cf];" \
            "${i3}max_transition : [num $max_slew];" "${i2}\}"
    }

    # outputs, their arcs and internal power
    dict for {out function} [dict get $entry functions] {
        set max_load 0
        foreach a [dict get $r arcs] {
            if {[dict get $a out] eq $out} { set max_load [expr {max($max_load, [lindex [dict get $a loads] end])}] }
        }
        set power [power_pin $cellname $out]
        lappend lines "${i2}pin ($out) \{" "${i3}direction : output;" \
            "${i3}function : \"[string map {{ } {}} $function]\";" \
            "${i3}related_power_pin : $power;" "${i3}related_ground_pin : VSS;" \
            "${i3}power_down_function : \"!$power + VSS\";" \
            "${i3}max_capacitance : [num $max_load];"
        foreach a [dict get $r arcs] {
            if {[dict get $a out] ne $out} { continue }
            set s [dict get $a slews]
            set l [dict get $a loads]
            set t [dict get $a tables]
            set i4 [string repeat $indent 4]
            lappend lines "${i3}timing () \{" "${i4}related_pin : \"[dict get $a pin]\";" \
                "${i4}timing_sense : [dict get $a sense];" "${i4}timing_type : combinational;"
            foreach {group key} {cell_rise rise_delay rise_transition rise_slew cell_fall fall_delay fall_transition fall_slew} {
                lappend lines {*}[table 4 $group delay_template $s $l [dict get $t $key]]
            }
            lappend lines "${i3}\}" "${i3}internal_power () \{" "${i4}related_pin : \"[dict get $a pin]\";"
            foreach {group key} {rise_power rise_energy fall_power fall_energy} {
                lappend lines {*}[table 4 $group power_template $s $l [dict get $t $key]]
            }
            lappend lines "${i3}\}"
        }
        lappend lines "${i2}\}"
    }
    lappend lines "${i1}\}"
    return $lines
}

# The supply a signal pin's level refers to: its rail where the cell has that
# supply, else the cell's main rail VDD (a down-shifter's IN).
proc uxel::liberty::power_pin {cellname pin} {
    set rail [dict get [uxel::registry::get $cellname rails] $pin]
    if {$rail in [uxel::registry::get $cellname supplies]} { return $rail }
    return VDD
}

# Tap and fill: area and supplies, no arcs.
proc uxel::liberty::physical_cell {cellname} {
    variable indent
    set i1 $indent
    set i2 [string repeat $indent 2]
    set lines [list "${i1}cell ($cellname) \{" "${i2}area : [area $cellname];" \
        "${i2}dont_touch : true;" "${i2}dont_use : true;"]
    if {[uxel::registry::get $cellname role] eq "fill"} { lappend lines "${i2}is_filler_cell : true;" }
    lappend lines {*}[pg_pins 2 $cellname] "${i1}\}"
    return $lines
}

proc uxel::liberty::library {corner dir} {
    variable indent
    set c [uxel::bench::corner $corner]
    set i $indent
    set lines [list \
        "/* Generated by 'make lib' (char/char.tcl, char/liberty.tcl) from ngspice runs on" \
        "   build/extracted/CELL.spice at corner $corner; do not edit. */" \
        "library (uxel_$corner) \{" \
        "${i}delay_model : table_lookup;" \
        "${i}capacitive_load_unit (1,pf);" \
        "${i}current_unit : \"1uA\";" \
        "${i}leakage_power_unit : \"1pW\";" \
        "${i}pulling_resistance_unit : \"1kohm\";" \
        "${i}time_unit : \"1ns\";" \
        "${i}voltage_unit : \"1V\";" \
        "${i}input_threshold_pct_fall : 50;" \
        "${i}input_threshold_pct_rise : 50;" \
        "${i}output_threshold_pct_fall : 50;" \
        "${i}output_threshold_pct_rise : 50;" \
        "${i}slew_derate_from_library : 1;" \
        "${i}slew_lower_threshold_pct_fall : 20;" \
        "${i}slew_lower_threshold_pct_rise : 20;" \
        "${i}slew_upper_threshold_pct_fall : 80;" \
        "${i}slew_upper_threshold_pct_rise : 80;" \
        "${i}nom_process : 1;" \
        "${i}nom_temperature : [num [dict get $c temp]];" \
        "${i}nom_voltage : [num [dict get $c vdd]];" \
        "${i}voltage_map (VDD, [num [dict get $c vdd]]);" \
        "${i}voltage_map (VDDH, [num [dict get $c vddh]]);" \
        "${i}voltage_map (VSS, 0);" \
        "${i}operating_conditions ($corner) \{" \
        "$i${i}process : 1;" \
        "$i${i}temperature : [num [dict get $c temp]];" \
        "$i${i}voltage : [num [dict get $c vdd]];" \
        "$i\}" \
        "${i}default_operating_conditions : $corner;"]

    # one template each: the arcs carry their own index
    lappend lines "${i}lu_table_template (delay_template) \{" \
        "$i${i}variable_1 : input_net_transition;" "$i${i}variable_2 : total_output_net_capacitance;" \
        "$i${i}index_1 (\"[row $uxel::char::slews]\");" "$i${i}index_2 (\"[row $uxel::char::loads]\");" "$i\}" \
        "${i}power_lut_template (power_template) \{" \
        "$i${i}variable_1 : input_transition_time;" "$i${i}variable_2 : total_output_net_capacitance;" \
        "$i${i}index_1 (\"[row $uxel::char::slews]\");" "$i${i}index_2 (\"[row $uxel::char::loads]\");" "$i\}"

    foreach cellname [uxel::registry::names] {
        if {$cellname in [uxel::registry::with_devices]} {
            lappend lines {*}[logic_cell $cellname [read_char $dir $cellname $corner]]
        } else {
            lappend lines {*}[physical_cell $cellname]
        }
    }
    lappend lines "\}"
    return "[join $lines \n]\n"
}

# ---- Command line ----------------------------------------------------------

proc uxel::liberty::main {argv} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh char/liberty.tcl CORNER OUT.lib RESULT_DIR"
        return 2
    }
    lassign $argv corner out dir
    if {[catch {uxel::liberty::library $corner $dir} text]} {
        puts "ERROR: $text"
        puts "liberty $corner: FAILED"
        return 1
    }
    uxel::bench::write_file $out $text
    puts "liberty $corner: $out"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [uxel::liberty::main $::argv]
}
