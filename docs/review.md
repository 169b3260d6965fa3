# Review table

Each finding of the plan's design review (R1 to R13, shared design-review.md) and what in
this repository covers it: a test, a signoff check or fault, or the step that will. "Open"
rows are also rows of signoff/pending.

| id | finding, in short | covered by | state |
|---|---|---|---|
| R1 | uxel_dh rows alternate R0 and MX; SYMMETRY Y alone wastes every other row; the VDDH stripe moves in MX rows | tech/uxel_dh.lef has SYMMETRY X Y, read by signoff's lef check (site); the VDDH stripe is one Metal3 stripe at y = 5.04 (tech/uxel_template.tcl). Placement in MX rows and the two stripe sets are for the routed block | site: done; rows: open (uxel:routed) |
| R2 | the platform's tracks are transposed; pins need Via1 access on 0.48 x 0.42 tracks | signal pins are Metal1 shapes at least 0.25 um wide, over several 0.42 um y tracks; access is proved only by the routed block with the project's MAKE_TRACKS | open (uxel:routed) |
| R3 | ORFS purges pinless tap and fill cells | hand netlist and place_inst of uxel_tapdh and uxel_filldh in block/ | open (uxel:routed) |
| R4 | xschem's absolute sch_path line makes the committed CDL differ from the rebuilt one | one Makefile rule (build/cdl/%.cdl) strips it for both; signoff's rebuilt check compares cdl/*.cdl and lef/*.lef with the rebuilt ones | done (rebuilt passes); specify values from the committed Liberty: open (plan:view:verilog_specify) |
| R5 | a thin device drawn in Magic regrows ThickGateOx; an lv device in a bridged gap turns hv | fault tgo_cut (tests/faults/tgo_cut.py cuts 44/0 over MON's gate on the built GDS) is caught by lvs and by drc; uxel::check_tgo refuses lv Activ nearer than 0.27 um to ThickGateOx as grown (tests/check.test tgo-1 to tgo-5, tests/magic.test magic-6) | done |
| R6 | cutting a gate wire floats a gate; the cut must be at an hv NMOS drain | fault cut_latch_node (tests/faults/cut_latch_node.patch removes the Via1 on MNA's drains) is caught by lvs and by logic | done |
| R7 | swapping labels with their wires changes no connectivity | fault isoand_a_iso_swap (tests/faults/isoand_a_iso_swap.patch) keeps the A and ISO labels and swaps the nets under them; lvs catches it as devices wired differently. The IN/EN swap waits for uxel_lsupen_x1 | A/ISO: done; IN/EN: open (plan:fault:lsupen_in_en_swap) |
| R8 | H-edge keep-outs held only inside the NWell band | tech/uxel_template.tcl (island 2.04 um from an H edge at every height; N+ keep-outs for y 1.13 to 6.43 and 1.43 to 6.13); uxel::check_edges (tests/check.test edge-1 to edge-12, tests/magic.test magic-5); library.abuts names sg13g2_inv_1, sg13g2_dfrbpq_1 and sg13g2_fill_1, and signoff's abutment check passes | done for the drawn cells; the block: open (uxel:routed) |
| R9 | toggle-rate bisection on a failing .meas | benches/toggle.tcl: a MAX and a MIN .meas over each cycle from the fourth on (never `.meas ... WHEN`), three outcomes a probe (reached, not reached, error; an error fails the search), both ends of the range tried first, bisection by a count of 12 probes; tests/toggle.test covers a rate just past each threshold, a range that misses on either side, an error mid-search and garbled ngspice output | done; measured into 10 fF until the Liberty mid load exists (plan:study:toggle_mid_load) |
| R10 | model agreement against the characterisation points is 100 % by construction | settled values at every vector, SDF edge times at off-grid midpoints | open (plan:study:model_agreement) |
| R11 | CI on 2 cores exceeds 60 min | .ci/run prints nproc and each stage's wall time; one process a cell and corner for characterisation | stage times: printed by every CI run; characterisation budget: open (plan:view:lib) |
| R12 | the VDDH-short fault's routed entry only catches a stale block | fault vddh_short (tests/faults/vddh_short.patch) is an lvs entry, caught | lvs: done; routed entry: open (plan:fault:vddh_short_routed) |
| R13 | the lv on-current spread as a signoff bench runs at the locked corners only | own make target with mos_tt/ff/ss at 27 C and 1.2 V | open (plan:study:lv_on_current) |

## Second review (issue 5)

Cases found by reading the plan; each entered here in the project's words.

| id | failing case | covered by | state |
|---|---|---|---|
| C1 | ORFS repairs slew and buffers ports with kit cells, so a 1.2 V kit buffer can land on a 3.3 V net (uxel_lsup_x1 OUT to uxel_lsdn_x1 IN, uxel_lsupen_x1 EN) and stress its thin gate oxide; DRC and LVS against the final netlist still pass | the block's flow: dont_touch on every VDDH-level net, no port buffering there, and a step after routing that fails when such a net reaches a kit cell (antenna diodes included) | open: the block is not built (plan:block:vddh_net_guard) |
| C2 | one MAX and one MIN over cycles 4 to N pass a waveform whose peaks shrink, or a latch that answers every second pulse, so the toggle rate is overstated | benches/toggle.tcl reads MAX and MIN in each cycle separately and counts exactly one OUT rise and one fall through VDDH/2 per input cycle; tests/toggle.test has waveforms with shrinking peaks and with every second pulse dropped, which judge 'not reached' | done |

"Done" means: the named test or check ran and passed in `make check` (tcltest suites and
`signoff run signoff/uxel.toml`), or the named fault was caught there.
