# Own test input: a cell 8.40 um wide (17.5 sites).
lappend auto_path [file join $::env(UXEL_ROOT) tcl]
package require uxel
uxel::run {
    uxel::cell_begin t_width 8.40 K H
}
