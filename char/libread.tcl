# ============================================================================
# libread.tcl: a small Liberty reader (groups, attributes, values tables)
# ============================================================================

namespace eval uxel::libread {}

# ---- Tokens ----------------------------------------------------------------

# Tokens of TEXT as {kind value line}: kind word, string or punct (one of
# ( ) { } : ; ,). Comments (/* */ and //), white space and a backslash that ends a
# line are dropped.
proc uxel::libread::tokens {text where} {
    set out {}
    set pos 0
    set line 1
    set n [string length $text]
    while {$pos < $n} {
        set c [string index $text $pos]
        set m ""
        if {[regexp -start $pos {\A(?:\s+|\\\r?\n)} $text m]} {
        } elseif {$c eq "/" && [string index $text $pos+1] eq "*"} {
            set end [string first "*/" $text [expr {$pos + 2}]]
            if {$end < 0} { error "$where:$line: comment is not closed" }
            set m [string range $text $pos [expr {$end + 1}]]
        } elseif {$c eq "/" && [string index $text $pos+1] eq "/"} {
            regexp -start $pos {\A//[^\n]*} $text m
        } elseif {$c eq "\""} {
            if {![regexp -start $pos {\A"((?:[^"\\\n]|\\.)*)"} $text m s]} {
                error "$where:$line: string is not closed on its line"
            }
            lappend out [list string [string map {"\\\n" ""} $s] $line]
        } elseif {[string first $c "()\{\}:;,"] >= 0} {
            lappend out [list punct $c $line]
            set m $c
        } elseif {[regexp -start $pos {\A[^\s()\{\}:;,"\\]+} $text m]} {
            lappend out [list word $m $line]
        } else {
            error "$where:$line: unexpected character '$c'"
        }
        incr line [regexp -all \n $m]
        incr pos [string length $m]
    }
    return $out
}

# ---- Parser ----------------------------------------------------------------

# Parses the statements from token K up to a closing brace (or the end at depth
# 0). Returns {attrs complex groups next_k}.
proc uxel::libread::statements {toks k where depth} {
    set attrs {}
    set complex {}
    set groups {}
    set n [llength $toks]
    while {1} {
        if {$k >= $n} {
            if {$depth > 0} { return -code error "end of file" }
            return [list $attrs $complex $groups $k]
        }
        lassign [lindex $toks $k] kind value line
        if {$kind eq "punct" && $value eq "\}"} {
            if {$depth == 0} { error "$where:$line: '\}' closes no group" }
            return [list $attrs $complex $groups $k]
        }
        if {$kind ne "word"} { error "$where:$line: a statement starts with '$value', not a name" }
        set name $value
        lassign [lindex $toks [expr {$k + 1}]] k2 v2
        if {$k2 eq "punct" && $v2 eq ":"} {
            # simple attribute: NAME : VALUE ;
            lassign [lindex $toks [expr {$k + 2}]] k3 v3
            lassign [lindex $toks [expr {$k + 3}]] k4 v4
            if {$k3 ni {word string} || $k4 ne "punct" || $v4 ne ";"} {
                error "$where:$line: attribute $name is not 'NAME : VALUE ;'"
            }
            lappend attrs $name $v3
            incr k 4
        } elseif {$k2 eq "punct" && $v2 eq "("} {
            # arguments: VALUE, VALUE, ... up to ')'
            set args {}
            set j [expr {$k + 2}]
            set want value
            while {1} {
                if {$j >= $n} { error "$where:$line: '(' of $name is not closed" }
                lassign [lindex $toks $j] kj vj
                if {$kj eq "punct" && $vj eq ")"} {
                    if {$want eq "value" && [llength $args] > 0} { error "$where:$line: $name has an empty argument" }
                    break
                }
                if {$want eq "value"} {
                    if {$kj ni {word string}} { error "$where:$line: $name has '$vj' where an argument belongs" }
                    lappend args $vj
                    set want comma
                } else {
                    if {$kj ne "punct" || $vj ne ","} { error "$where:$line: arguments of $name are not separated by ','" }
                    set want value
                }
                incr j
            }
            incr j
            lassign [lindex $toks $j] kj vj
            if {$kj eq "punct" && $vj eq ";"} {
                lappend complex $name $args
                set k [expr {$j + 1}]
            } elseif {$kj eq "punct" && $vj eq "\{"} {
                if {[catch {statements $toks [expr {$j + 1}] $where [expr {$depth + 1}]} r opts]} {
                    if {$r eq "end of file"} { error "$where:$line: group $name ([join $args {, }]) is not closed" }
                    return -options $opts $r
                }
                lassign $r a c g k
                lappend groups [dict create type $name args $args line $line attrs $a complex $c groups $g]
                incr k
            } else {
                error "$where:$line: $name (...) is followed by neither ';' nor '\{'"
            }
        } else {
            error "$where:$line: statement $name is neither 'NAME : VALUE ;', 'NAME (...) ;' nor a group"
        }
    }
}

# The one top group of TEXT (WHERE names it in errors).
proc uxel::libread::parse {text {where "liberty"}} {
    set toks [tokens $text $where]
    lassign [statements $toks 0 $where 0] attrs complex groups
    if {[llength $attrs] > 0 || [llength $complex] > 0 || [llength $groups] != 1} {
        error "$where: the file holds [llength $groups] groups and [expr {([llength $attrs] + [llength $complex]) / 2}] attributes at the top, not one group"
    }
    return [lindex $groups 0]
}

# The library group of the Liberty file PATH. A group is a dict: type, args (a
# list), line, attrs (name value ... in file order, names may repeat), complex
# (name args ... likewise) and groups. Anything the reader does not know fails
# with the file and line.
proc uxel::libread::read_lib {path} {
    if {![file isfile $path]} { error "Liberty $path: no such file" }
    set f [open $path r]
    set text [read $f]
    close $f
    set lib [parse $text $path]
    if {[dict get $lib type] ne "library"} {
        error "$path: the top group is [dict get $lib type], not library"
    }
    return $lib
}

# ---- Access ----------------------------------------------------------------

# A group's name for messages: TYPE (ARGS) at line N.
proc uxel::libread::place {g} {
    return "[dict get $g type] ([join [dict get $g args] {, }]) at line [dict get $g line]"
}

# Child groups of G of TYPE; with NAME only those whose first argument is NAME.
proc uxel::libread::groups {g type {name ""}} {
    set out {}
    foreach c [dict get $g groups] {
        if {[dict get $c type] ne $type} { continue }
        if {$name ne "" && [lindex [dict get $c args] 0] ne $name} { continue }
        lappend out $c
    }
    return $out
}

# The one child group of G of TYPE and NAME; none or more than one fails.
proc uxel::libread::group {g type name} {
    set found [groups $g $type $name]
    if {[llength $found] == 0} { error "[place $g] has no $type ($name)" }
    if {[llength $found] > 1} { error "[place $g] has [llength $found] groups $type ($name)" }
    return [lindex $found 0]
}

# The simple attribute NAME of G. Missing: DEFAULT if given, else it fails. Given
# more than once fails.
proc uxel::libread::attr {g name args} {
    set values {}
    foreach {k v} [dict get $g attrs] { if {$k eq $name} { lappend values $v } }
    if {[llength $values] > 1} { error "[place $g] gives $name [llength $values] times" }
    if {[llength $values] == 1} { return [lindex $values 0] }
    if {[llength $args] == 1} { return [lindex $args 0] }
    error "[place $g] has no $name"
}

# The argument lists of every complex attribute NAME of G, in file order.
proc uxel::libread::complex {g name} {
    set out {}
    foreach {k v} [dict get $g complex] { if {$k eq $name} { lappend out $v } }
    return $out
}

# The numbers of a comma- or space-separated list such as "0.1, 0.2".
proc uxel::libread::numbers {text what} {
    set out {}
    foreach w [split [string trim $text] ", \t\n"] {
        if {$w eq ""} { continue }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $w]} {
            error "$what: '$w' is not a number"
        }
        lappend out [expr {double($w)}]
    }
    return $out
}

# The index NAME (index_1, index_2, ...) of a table group G: its own, else its
# template's in LIB ("" if neither has one).
proc uxel::libread::index {g name lib} {
    set own [complex $g $name]
    if {[llength $own] > 1} { error "[place $g] gives $name [llength $own] times" }
    if {[llength $own] == 1} { return [numbers [join [lindex $own 0] ,] "[place $g] $name"] }
    set tname [lindex [dict get $g args] 0]
    if {$tname eq "" || $tname eq "scalar"} { return "" }
    set t [template $lib $tname]
    set tidx [complex $t $name]
    if {[llength $tidx] == 0} { return "" }
    return [numbers [join [lindex $tidx 0] ,] "[place $t] $name"]
}

# The lu_table_template or power_lut_template NAME of LIB.
proc uxel::libread::template {lib name} {
    set found {}
    foreach type {lu_table_template power_lut_template} { lappend found {*}[groups $lib $type $name] }
    if {[llength $found] != 1} { error "[place $lib] has [llength $found] table templates $name, not 1" }
    return [lindex $found 0]
}

# A values table G as a dict: index_1, index_2 (lists, empty where the table has
# no such axis) and values (a list of rows, one per index_1 point, each with a
# value per index_2 point; one row for a 1-D table; one value for a scalar one).
# A row count or row length that does not fit the index fails.
proc uxel::libread::table {g lib} {
    set what [place $g]
    set i1 [index $g index_1 $lib]
    set i2 [index $g index_2 $lib]
    if {[llength [index $g index_3 $lib]] > 0} { error "$what: a 3-D table is not read here" }
    set v [complex $g values]
    if {[llength $v] != 1} { error "$what: [llength $v] values attributes, not 1" }
    set rows [lmap r [lindex $v 0] { numbers $r "$what values" }]
    if {[llength $i1] == 0 && [llength $i2] > 0} { error "$what: index_2 without index_1" }
    if {[llength $i1] == 0} {
        set want 1
        set width 1
    } elseif {[llength $i2] == 0} {
        set want 1
        set width [llength $i1]
    } else {
        set want [llength $i1]
        set width [llength $i2]
    }
    if {[llength $rows] != $want} {
        error "$what: [llength $rows] rows of values, and the index asks for $want"
    }
    set k 0
    foreach r $rows {
        incr k
        if {[llength $r] != $width} {
            error "$what: row $k of values holds [llength $r] numbers, and the index asks for $width"
        }
    }
    return [dict create index_1 $i1 index_2 $i2 values $rows]
}
