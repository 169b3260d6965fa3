# ============================================================================
# registry.test: the cell registry against the sign-off configuration
# ============================================================================
package require tcltest 2
namespace import -force ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root cells registry.tcl]

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} e]} { return "no error" }
    if {![string match $pattern $e]} { return "wrong error: $e" }
    return ok
}

# ---- Sign-off configuration as data ----------------------------------------
# Python's tomllib reads the TOML; the answer is one Tcl list per line:
# "library CELL ..." and "cell NAME PORT ...". An unreadable file fails.
proc toml_cells {path} {
    set script {
import sys, tomllib
with open(sys.argv[1], "rb") as f:
    cfg = tomllib.load(f)
print("library " + " ".join(cfg["library"]["cells"]))
for c in cfg.get("cell", []):
    print("cell " + c["name"] + " " + c.get("ports", ""))
}
    if {[catch {exec python3 -c $script $path 2>@1} out]} { error "signoff configuration $path: $out" }
    set library {}
    set ports [dict create]
    foreach line [split $out \n] {
        switch -- [lindex $line 0] {
            library { set library [lrange $line 1 end] }
            cell    { dict set ports [lindex $line 1] [lrange $line 2 end] }
            ""      {}
            default { error "signoff configuration $path: unexpected line '$line'" }
        }
    }
    return [list $library $ports]
}

# ---- The registry itself ---------------------------------------------------
test reg-1 {the registry loads and lists five cells} { llength [uxel::registry::names] } 5
test reg-2 {cells with devices leave out tap and fill} {
    uxel::registry::with_devices
} {uxel_lsup_x1 uxel_lsdn_x1 uxel_isoand_x1}
test reg-3 {an unknown role fails} { fails {uxel::registry::names bogus} "*unknown role 'bogus'*" } ok
test reg-4 {an unknown cell fails} { fails {uxel::registry::get uxel_nosuch_x1} "*'uxel_nosuch_x1' is not in cells/registry.tcl*" } ok
test reg-5 {an entry whose signal pin is no port fails} -setup {
    set saved $uxel::registry::cells
} -body {
    dict set uxel::registry::cells uxel_lsdn_x1 inputs {IN EN}
    fails {uxel::registry::validate} "*uxel_lsdn_x1: EN is not among its ports*"
} -cleanup {
    set uxel::registry::cells $saved
} -result ok
test reg-6 {an entry with a key missing fails} -setup {
    set saved $uxel::registry::cells
} -body {
    dict unset uxel::registry::cells uxel_tapdh edges
    fails {uxel::registry::validate} "*uxel_tapdh: key 'edges' missing*"
} -cleanup {
    set uxel::registry::cells $saved
} -result ok
test reg-7 {a signal pin on no rail fails} -setup {
    set saved $uxel::registry::cells
} -body {
    dict set uxel::registry::cells uxel_lsup_x1 rails {IN VDD OUT VCC}
    fails {uxel::registry::validate} "*uxel_lsup_x1: signal pin OUT has no rail VDD or VDDH*"
} -cleanup {
    set uxel::registry::cells $saved
} -result ok
test reg-8 {the VDDH-level signal pins are the up-shifter's OUT and the down-shifter's IN} {
    uxel::registry::vddh_pins
} {{uxel_lsup_x1 OUT} {uxel_lsdn_x1 IN}}
test reg-9 {a VDDH rail given to another pin joins them} -setup {
    set saved $uxel::registry::cells
} -body {
    dict set uxel::registry::cells uxel_isoand_x1 rails {A VDD ISO VDD Y VDDH}
    uxel::registry::vddh_pins
} -cleanup {
    set uxel::registry::cells $saved
} -result {{uxel_lsup_x1 OUT} {uxel_lsdn_x1 IN} {uxel_isoand_x1 Y}}
test reg-10 {the vddh-pins command prints one CELL PIN pair a line} {
    exec tclsh [file join $root cells registry.tcl] vddh-pins
} "uxel_lsup_x1 OUT\nuxel_lsdn_x1 IN"
test reg-11 {an unknown command fails with the usage} {
    list [catch {exec tclsh [file join $root cells registry.tcl] vddh_pins} e] [string match "*usage:*vddh-pins*" $e]
} {1 1}

# ---- Functions -------------------------------------------------------------
test fn-1 {the pins a function reads, once each, sorted} {
    list [uxel::registry::function_inputs {A & !ISO}] [uxel::registry::function_inputs {!(B & A) | (C ^ A)}]
} {{A ISO} {A B C}}
test fn-2 {a character other than names, & | ^ ! and parentheses fails} {
    list [fails {uxel::registry::function_inputs {A + B}} "*function 'A + B' holds a character other than*"] \
        [fails {uxel::registry::function_inputs {A & ~B}} "*'A & ~B' holds a character*"] \
        [fails {uxel::registry::function_inputs {A;exit}} "*'A;exit' holds a character*"] \
        [fails {uxel::registry::function_inputs {[A]}} {*'\[A\]' holds a character*}]
} {ok ok ok ok}
test fn-3 {A & !ISO over its four vectors} {
    lmap v {{A 0 ISO 0} {A 0 ISO 1} {A 1 ISO 0} {A 1 ISO 1}} { uxel::registry::evaluate {A & !ISO} $v }
} {0 0 1 0}
test fn-4 {xor, or and parentheses} {
    list [lmap v {{A 0 B 0} {A 0 B 1} {A 1 B 0} {A 1 B 1}} { uxel::registry::evaluate {A ^ B} $v }] \
        [lmap v {{A 0 B 0} {A 0 B 1} {A 1 B 0} {A 1 B 1}} { uxel::registry::evaluate {!(A | B)} $v }]
} {{0 1 1 0} {1 0 0 0}}
test fn-5 {a pin whose name holds another's is set whole} {
    list [uxel::registry::evaluate {A & !AB} {A 1 AB 0}] [uxel::registry::evaluate {AB & !A} {A 1 AB 0}]
} {1 0}
test fn-6 {a pin without a value, or a value other than 0 and 1, fails} {
    list [fails {uxel::registry::evaluate {A & !ISO} {A 1}} "*no value for ISO*"] \
        [fails {uxel::registry::evaluate {A & !ISO} {A 2 ISO 0}} "*A is '2', not 0 or 1*"]
} {ok ok}
test fn-7 {two names side by side do not evaluate} {
    fails {uxel::registry::evaluate {A B} {A 1 B 0}} "*"
} ok
foreach {id what functions pattern} {
    8  {an input read by no function}    {Y A}          "*uxel_isoand_x1: input ISO is not in any function*"
    9  {a function reading a non-input}  {Y {A & EN}}   "*uxel_isoand_x1: function of Y reads EN, not an input*"
    10 {a bad character in a function}   {Y {A + ISO}}  "*function 'A + ISO' holds a character*"
    11 {a function of no output}         {Z A}          "*uxel_isoand_x1: functions 'Z A' do not give each output once*"
    12 {two names side by side}           {Y {A ISO}}    "*uxel_isoand_x1: function 'A ISO' of Y does not evaluate to 0 or 1*"
} {
    test fn-$id "an entry with $what fails" -setup {
        set saved $uxel::registry::cells
    } -body {
        dict set uxel::registry::cells uxel_isoand_x1 functions $functions
        fails {uxel::registry::validate} $pattern
    } -cleanup {
        set uxel::registry::cells $saved
    } -result ok
}

# ---- Registry and signoff/uxel.toml ----------------------------------------
set config [file join $root signoff uxel.toml]
test reg-toml-1 {signoff's library cells are the registry's, in its order} {
    lassign [toml_cells $config] library ports
    expr {$library eq [uxel::registry::names] ? "equal" : "registry [uxel::registry::names], signoff $library"}
} equal
test reg-toml-2 {every [[cell]] port order is the registry's} {
    lassign [toml_cells $config] library ports
    set bad {}
    dict for {name order} $ports {
        if {$order ne [uxel::registry::get $name ports]} { lappend bad "$name: signoff '$order', registry '[uxel::registry::get $name ports]'" }
    }
    set bad
} {}
test reg-toml-3 {every cell with signal pins has a [[cell]] entry} {
    lassign [toml_cells $config] library ports
    set missing {}
    foreach name [uxel::registry::with_devices] {
        if {![dict exists $ports $name]} { lappend missing $name }
    }
    set missing
} {}
test reg-toml-4 {a configuration that does not parse fails} -body {
    set bad [makeFile "include = \"x\"\n\[library\ncells = \[\"a\"\]\n" bad_config.toml]
    fails {toml_cells $bad} "*signoff configuration*bad_config.toml*"
} -cleanup { removeFile bad_config.toml } -result ok
test reg-toml-5 {a missing configuration fails} {
    fails {toml_cells [file join $root signoff no_such.toml]} "*no_such.toml*"
} ok

cleanupTests
