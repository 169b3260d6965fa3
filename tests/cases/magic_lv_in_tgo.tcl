# Own test input: an lv NMOS whose Activ is 0.50 um from an hv NMOS's Activ, inside
# ThickGateOx as Magic grows it (0.27 + 0.27 needed, R5). The check runs in cell_end.
lappend auto_path [file join $::env(UXEL_ROOT) tcl]
package require uxel
uxel::run {
    uxel::cell_begin t_tgo 4.32 K H
    uxel::dev MH sg13_hv_nmos 0.6 0.45 1.50 1.00
    uxel::dev ML sg13_lv_nmos 0.5 0.13 2.97 1.00
    uxel::cell_end $::env(UXEL_BUILD) {}
}
