# ============================================================================
# listed_misses.tcl: reader and verdict of the listed-miss files
# ============================================================================

namespace eval uxel::listed {}

# A listed-miss file: lines NAME FIGURE TOLERANCE REASON, the tolerance a
# fraction of the figure from over 0 to under 1. A line that does not parse, or
# a name given twice, fails. Returns a dict NAME -> {figure tolerance reason}.
proc uxel::listed::read {path} {
    if {![file isfile $path]} { error "listed misses: $path missing" }
    set f [open $path r]
    set text [::read $f]
    close $f
    set out [dict create]
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[regexp {^\s*(#.*)?$} $line]} { continue }
        if {![regexp {^(\S+)\s+(\S+)\s+(\S+)\s+(\S.*)$} $line -> name figure tol why]} {
            error "$path:$n: '$line' is not NAME FIGURE TOLERANCE REASON"
        }
        foreach {what x} [list figure $figure tolerance $tol] {
            if {![string is double -strict $x]} { error "$path:$n: $what '$x' is not a number" }
        }
        if {!($tol > 0 && $tol < 1)} { error "$path:$n: tolerance $tol is not a fraction over 0 and under 1" }
        if {[dict exists $out $name]} { error "$path:$n: $name listed twice" }
        dict set out $name [list $figure $tol [string trim $why]]
    }
    return $out
}

# The verdict of test NAME whose figure FIGURE is in its band (INBAND 1) or not,
# against the list in PATH: ok, or the reason it fails. A listed test passes as
# a miss only while its figure stays within the tolerance of the listed one; in
# its band, it fails until its line is taken off.
proc uxel::listed::verdict {path name inband figure detail} {
    set list [read $path]
    if {![dict exists $list $name]} {
        if {$inband} { return ok }
        return "out of band: $detail"
    }
    lassign [dict get $list $name] listed tol why
    if {$inband} { return "$name is a listed miss but passes ($detail): take it off [file tail $path]" }
    if {![string is double -strict $figure]} { return "$name: figure '$figure' is not a number ($detail)" }
    if {abs($figure - $listed) > $tol * abs($listed)} {
        return [format "%s leaves its listed figure %g +- %g %%: now %g (%s)" $name $listed [expr {$tol * 100}] $figure $detail]
    }
    puts "LISTED MISS $name: $detail; listed at $listed +- [expr {$tol * 100}] % ($why)"
    return ok
}
