=========================
uxel: design review table
=========================

1. Findings
===========

The plan (``../shared/architecture.md``) was reviewed before design work, and the built
central cells were reviewed again. Each finding below gives its failing case, its severity,
the fix or the reason for none, and the test or run that covers it. "Open" means the row is
also a row of ``signoff/pending``. Severity is high where a user's chip or the sign-off would
be wrong, medium where a check or figure would be wrong, and low for cost or upkeep.

.. list-table::
   :header-rows: 1
   :widths: 5 36 7 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - OpenROAD's uxel_dh rows alternate R0 and MX. With SYMMETRY Y only every other double
       row is usable, and in an MX row the VDDH stripe lands at row + 2.52.
     - high
     - Site SYMMETRY X Y; one VDDH stripe at y = 5.04; the block grid draws VDDH at row +
       5.04 and row + 2.52.
     - signoff lef (site); signoff routed, on the block whose grid draws both VDDH
       stripe sets (``block/pdn.tcl``)
   * - R2
     - The platform's make_tracks.tcl has Metal1 at 0.48 and Metal2 at 0.42, the transpose
       of the pin grid.
     - high
     - ``block/make_tracks.tcl`` at the technology LEF's pitches, aligned with the rows (see
       S3, S11).
     - ``tests/pins.test`` tracks-1 to tracks-10; signoff routed (the block is routed on
       ``block/make_tracks.tcl``)
   * - R3
     - ORFS purges the pinless uxel_tapdh and uxel_filldh, so ``routed`` fails on a cell not
       used.
     - high
     - Taps by the flow's tapcell step, fill by a post-placement step (architecture 9).
     - signoff routed (uses every row cell); ``block/tapcell.tcl`` stops the flow unless
       every uxel_dh row has a tap at both ends; ``tests/block.test`` tap-1 to tap-7,
       gap-1 to gap-9
   * - R4
     - xschem writes an absolute ``sch_path`` line into the CDL, so the committed CDL never
       equals the rebuilt one.
     - medium
     - One Makefile rule strips it for both files. The Verilog specify values come from
       the committed typical Liberty, not from a fresh one.
     - signoff rebuilt (cdl, lef, lib, verilog)
   * - R5
     - A device drawn thin in Magic gets ThickGateOx back, so the "marker removed" fault is
       not caught, and an lv device in a bridged gap turns hv.
     - high
     - The fault cuts ThickGateOx in the built GDS. ``uxel::check_tgo`` models Magic's
       growth (Activ + 0.27, gaps up to and at 0.86 bridged, shapes under 0.86 widened to
       0.86) and keeps lv Activ 0.27 from it.
     - faults tgo_cut_lvs, tgo_cut_drc; ``tests/check.test`` tgo-1 to tgo-9;
       ``tests/magic.test`` magic-6, magic-9, magic-13
   * - R6
     - Cutting the latch node at a gate wire floats the gate, so ``logic`` passes or the run
       is void.
     - medium
     - The cut removes the Via1 on MNA's drains; every gate stays driven and A sticks high.
     - faults cut_latch_node_lvs, cut_latch_node_logic
   * - R7
     - Swapping the A and ISO labels with their wires changes no connectivity.
     - medium
     - The labels stay and the nets under them are swapped. The IN/EN swap waits for
       uxel_lsupen_x1.
     - fault isoand_a_iso_swap_lvs; IN/EN open (plan:fault:lsupen_in_en_swap)
   * - R8
     - An H-edge keep-out held only inside the NWell band lets an island tie or hv N+ Activ
       come within NW.b1 or NW.d1 of a neighbour's NWell corner.
     - high
     - VDDH NWell 2.04 from an H edge at every height; N+ keep-outs over the band's reach;
       kit cells named in ``library.abuts``.
     - ``tests/check.test`` edge-1 to edge-13; ``tests/magic.test`` magic-5; signoff
       abutment
   * - R9
     - A toggle-rate search on ``.meas ... WHEN`` voids the run above the limit, and a range
       that misses returns its own end.
     - high
     - Per-cycle MAX and MIN, three outcomes a probe, both ends tried first, bisection by
       count.
     - ``tests/toggle.test`` judge, search and garbled cases
   * - R10
     - Model agreement scored on the characterisation points is 100 % by construction.
     - medium
     - Settled values at every vector, SDF edge times at off-grid midpoints.
     - open (plan:study:model_agreement)
   * - R11
     - CI on two cores exceeds 60 minutes.
     - medium
     - Budgets in CPU-minutes; ``.ci/run`` prints nproc and each stage's time.
     - every CI run prints its stage times
   * - R12
     - The VDDH-short fault's routed entry only catches a stale block.
     - low
     - An lvs entry now; a routed entry only with a build that re-streams the block GDS.
     - faults vddh_short_lvs and vddh_short_routed (``make block-gds`` streams the
       block GDS again with the patched cell)
   * - R13
     - The lv on-current spread as a signoff bench runs at the locked corners only, where
       ss also means 125 C and 1.08 V.
     - low
     - Own make target with mos_tt, ff and ss at 27 C and 1.2 V.
     - open (plan:study:lv_on_current)
   * - C1
     - The router can put a 1.2 V kit buffer on a 3.3 V net (lsup OUT to lsdn IN) and
       stress its thin gate oxide; DRC and LVS still pass.
     - high
     - dont_touch on every VDDH-level net, no port buffering there, and a step after
       routing that fails when such a net reaches a kit cell.
     - dont_touch and the port check: ``block/floorplan_post.tcl``, ``tests/block.test``
       hook-1 to hook-3, nets-1 to nets-6; after routing, ``block/vddh_guard.tcl`` (make
       block-guard, run by make block) and ``tests/guard.test``
   * - C2
     - One MAX and one MIN over cycles 4 to N pass shrinking peaks or a latch that answers
       every second pulse.
     - high
     - MAX and MIN each cycle, and exactly one OUT rise and fall each input cycle.
     - ``tests/toggle.test`` shrink-1, shrink-2, drop-1, glitch-1
   * - C3
     - ``check_power_grid -net VDDH`` right after the PDN step passes with the VDDH Metal3
       stripes removed, because no cell is placed yet and only the straps are seen; the
       plan's guard there catches nothing.
     - high
     - The check is kept after the PDN step and repeated after detailed placement
       (``block/place_post.tcl``), where it fails on every unconnected VDDH pin; the PDN
       step also checks that every VDDH pin is logically on net VDDH.
     - a scratch run with the stripes removed failed after placement, naming the 8 lsup
       VDDH pins; ``tests/block.test``
   * - C4
     - ``global_connect`` skips dont_touch instances (ODB-0383), so the shifters made
       dont_touch after floorplan kept VDD, VDDH and VSS unconnected, and the power check
       still passed.
     - high
     - ``block/pdn.tcl`` lifts dont_touch around ``global_connect`` and sets it again.
     - a scratch run without the fix stopped at the PDN step; signoff routed (LVS of the
       block)
   * - S1
     - VDD at 0 V, IN at 0 V, VDDH ramped: node A of the first uxel_lsup_x1 floats to
       1.17 V, OUT sits high and VDDH draws 35 uA at typical.
     - high
     - Keepers MKA and MKB (hv NMOS 0.30/0.45) make the latch a full CMOS latch on VDDH,
       which rests at the rails with VDD off.
     - spec rows lsup_x1_vdd_off_current and lsup_x1_vdd_off_rail (bench
       vdd_off_lsup_x1); hand value ``tests/vdd_off.test`` hand-1 to hand-6, real-1,
       real-3
   * - S2
     - The kit's run_lvs.py in strict port mode fails every logic cell: the device
       generators' own labels merge into the top net names.
     - medium
     - The library GDS holds the top cell's port labels only, checked when it is written.
     - ``make kitlvs``; ``tests/gdsdate.test`` gdslabel-1 to gdslabel-9;
       ``tests/kitdeck.test`` kitlvs-1 to kitlvs-9
   * - S3
     - Six of seven signal pins have no Via1 cut on a track crossing inside their Metal1.
     - high
     - Pins moved or widened; an own LEF check in every orientation against
       ``block/make_tracks.tcl``.
     - ``tests/pins.test`` pin-1 to pin-10, registry-1
   * - S4
     - Without is_level_shifter the router deletes the shifters as buffers; repair_design
       puts kit buffers on 3.3 V nets; hand-placed taps are removed.
     - high
     - is_level_shifter in the Liberty, dont_touch nets and shifters, a post-route guard,
       taps by TAPCELL_TCL.
     - signoff liberty (both corners carry is_level_shifter and level_shifter_type);
       signoff routed; ``tests/block.test`` hook-1 to hook-3; the post-route guard
       ``block/vddh_guard.tcl`` (``tests/guard.test``)
   * - S5
     - The ThickGateOx side-edge rule was never called: an hv NMOS 0.135 um from a K edge
       built.
     - medium
     - Every grown ThickGateOx shape, bridges included, keeps 0.43 from both side edges.
     - ``tests/check.test`` tgo-10 to tgo-20; ``tests/magic.test`` magic-10
   * - S6
     - A listed miss passed however far its figure drifted, so the toggle rate had no
       working cross-check.
     - medium
     - A listed miss records its figure and tolerance and fails when the run leaves it;
       the toggle rate is checked by a second simulation with a finer step.
     - ``tests/toggle.test`` listed-1 to listed-11, raw-1 to raw-14, xcheck-5, xreal-1,
       xreal-2; every run of the toggle benches repeats the second simulation
   * - S7
     - Tests simulated a hand-written isoand stand-in; benches typed the locked corners.
     - medium
     - Tests use build/extracted; benches read the corners from the locked file or from
       signoff's variables.
     - ``tests/bench.test`` corner-1 to corner-14, header-1, header-2, signoff-3; signoff
       spec
   * - S8
     - Adding a cell touched about ten places that no document listed.
     - low
     - One registry, ``cells/registry.tcl``, read by the Makefile, layout checks and
       benches.
     - ``tests/registry.test``; ``tests/magic.test`` magic-11, magic-12
   * - S9
     - The supply-off figure depends on the time step: with a 1 us cap even the kit's latch
       sits at its midpoint.
     - high
     - The bench caps the step at 10 ns throughout and runs the kit's sg13g2_LevelUp as a
       control that must read below 1 nA.
     - bench vdd_off_lsup_x1; ``tests/vdd_off.test`` control-1 to control-4, real-1,
       fault-1
   * - S10
     - Locked toggle limits sit just above the kit; sizes chosen from a DC node voltage
       miss them at slow.
     - high
     - Keepers sized from the toggle bench at slow on the extracted cell.
     - spec rows lsup_x1_toggle_typical and lsup_x1_toggle_slow
   * - S11
     - The platform's tracks put a cell's crossings at 28 offsets across placements, so a
       check at one origin passes pins that fail elsewhere.
     - medium
     - The block's own track file aligned with the rows; the pin check reads its pitches.
     - ``tests/pins.test`` orient-1, orient-2, tracks-1; signoff routed
   * - D1
     - The platform's grid drops a Metal1-to-TopMetal1 via stack wherever a rail crosses a
       TopMetal1 strap, before placement. In a 48-lane block the stacks' Via1 and Metal2
       landed on uxel_lsup_x1's and uxel_isoand_x1's Metal2 across the VDD rail (17 places
       at 68.8 %): VDD on hv NMOS gates (LVS 287 against 288 sg13_hv_nmos) and M2.b.
     - high
     - A rail band in the template: no Metal2, Via1 or Via2 within 0.355 um of a rail's
       centre line (the stack's Metal2 is 0.29 high, via1_2_2200_440 in the routed DEF, plus
       M2.b 0.21), no Metal3 within 0.31; ``uxel::rect`` refuses a shape in it. Nets cross
       the VDD rail in GatPoly (``uxel::jumper``) where the tie Activ is broken: four in
       uxel_lsup_x1, two in uxel_isoand_x1, one in uxel_lsdn_x1.
     - ``tests/check.test`` band-1 to band-15 (a case just inside and just outside each
       band); ``tests/magic.test`` magic-14, magic-15; signoff routed on the 48-lane block,
       whose datasheet counts the uxel instances under a stack (``docs/block.md`` section 4)
   * - D2
     - The template's pSD and NWell numbers came from three kit cells. sg13g2_slgcp_1
       beside uxel_lsup_x1's K edge broke pSD.b (kit pSD 0.16 past its edge against the
       cell's at 0.38), uxel_filldh between sg13g2_fill_1 and sg13g2_decap_4 left 0.25 um
       of pSD space, and kit NWell reaching 0.30 past an edge left 1.74 um to an island
       drawn 2.04 from an H edge (NW.b1 1.80).
     - high
     - ``tech/edge_survey.py`` reads every kit cell's layers past each side edge by height
       band into ``tech/kit_edges.txt``. The template takes its reach: island 2.10 from an
       edge, device pSD 0.47 (P+ Activ 0.65, turned PMOS gates 0.77 and 0.87), N+ by an H
       edge 0.61 and 0.92. uxel_filldh carries the kit's PMOS-band pSD across its width;
       uxel_isoand_x1 grew to 6 sites to keep its 1.04 um PMOS. ``library.abuts`` names
       the kit cells that reach furthest.
     - ``tests/survey.test`` (the survey on hand-made layouts, the template against the
       committed table, each number 5 nm short fails, ``library.abuts`` against it);
       signoff rebuilt (``tech/kit_edges.txt``); signoff abutment with the surveyed kit
       cells; signoff routed
   * - D3
     - With uxel_tapdh every 33.6 um in the uxel_dh rows, detailed placement fails
       (DPL-0036) above about 66 to 70 %, where a kit-only block of the same lanes
       legalises at 85 %.
     - medium
     - uxel_tapdh only at both ends of each uxel_dh row. Every cell ties its own wells,
       and the kit's LU.a and LU.b pass on the 48-lane block without periodic taps (LU.a
       fails there once uxel_lsup_x1's NWell ties are cut out). ``make density`` measures
       the legalisation limit of the block and of its kit-only twin for the datasheet.
     - signoff routed (the kit's DRC with LU.a and LU.b on the block); ``block/tapcell.tcl``
       (row ends); ``tests/block.test`` tap-1 to tap-7, density-1 to density-13,
       result-1 to result-5, density-file-1 to density-file-4; ``make density``, not in CI.
       Open (plan:block:density_gap): with port buffers in, the block legalises up to a
       setting of 75 % (final 86 %), its kit-only twin up to 77 % (93 %), see D5
       (``block/density.txt``)
   * - D4
     - The CI block (8 lanes, 41.7 %) met no rail via stack over a uxel cell, so routed
       passed a library that fails at 48 lanes.
     - medium
     - ``block/lanes.tcl`` writes the netlist with 48 lanes, and ``block/config.mk`` sets
       CORE_UTILIZATION 60.
     - signoff rebuilt (``block/uxel_block.v``); signoff routed on the 48-lane block;
       ``tests/block.test`` lanes-1 to lanes-7, hook-4
   * - V1
     - The supply-off bench read the latch in whichever state the ramp gave it. At slow the
       10 ns ramp from t = 0 left node A low at 38.5 pA, the same ramp from 0.1 us left A
       high at 63.3 pA, so the published worst case was not the worst.
     - medium
     - Each latch state is set in a run of its own by a 1 uA source between the latch
       nodes, released to 0 within 2 us of the ramp's end. Node A must hold the state at
       release and at the end, or the bench fails. The worst over both states and ramps is
       published with its state and ramp.
     - bench vdd_off_lsup_x1; ``tests/vdd_off.test`` state-1 to state-7, deck-4 to deck-7,
       worst-5 to worst-8, real-1 to real-6, fault-2; ``tests/bench.test`` report-9 to
       report-12
   * - D5
     - ``make density`` searched CORE_UTILIZATION with the ports unbuffered and reported
       75 % against the twin's 90 %, while the shipped netlist, port buffers in, routed
       clean at 79.4 % final utilisation: the figure did not say what it measured.
     - low
     - Both searches run as ``make block`` runs the block, port buffers in. Each run
       records its final utilisation (cell area over core area after detailed placement,
       OpenROAD's "Design area" line), and ``block/density.txt`` and the block datasheet
       give the setting and the final utilisation at each limit, and the gap in both.
     - ``tests/block.test`` density-14 to density-17, final-1 to final-7, result-6 to
       result-10, density-file-5 to density-file-11, sheet-8; ``make density`` at git
       b521b64, not in CI: 75 % (86 %) against 77 % (93 %); a probe at 66 % read 76.23 %
       from the placed database against the log's 76 %. Open (plan:block:density_gap):
       the final gap is 7 points
   * - J1
     - The GatPoly rail crossings were missing from the capacitance-only netlists that
       the Liberty is made from.
     - low
     - ``parasitics = "rc"``: the cells are characterised, benched and signed off on
       signoff's rc netlist. Two limits of that netlist remain. Magic's deck has no
       GatPoly sheet resistance, so a crossing carries only its Conts (ISO pin to MN12's
       gate in uxel_isoand_x1: 46.4 Ohm against 93.0 Ohm by the kit's ITF). In
       uxel_lsup_x1's rc netlist the lower VSS rail reaches the VSS port only through
       4.1 kOhm of substrate and OUT never rises, so that cell stays on capacitance only.
     - ``tests/rc.test`` jumper-1 (the netlist against Magic's deck by hand), jumper-2
       (against the ITF, a listed miss), share-1 (the ITF's GatPoly share moves ISO to Y
       by 0.2 %); the change table of ``docs/performance.md``; signoff logic, arcs and
       spec on the rc netlists. Open (plan:rc:gatpoly_sheet, plan:rc:uxel_lsup_x1)
   * - F1
     - A fault draw raised the template's ``nw_min`` (NWell width and same-net space,
       0.62) to 0.68: no file changed and nothing failed, because no code read it.
     - medium
     - ``uxel::check_nwell`` holds every NWell of a cell, drawn or painted by a PMOS
       generator (Activ plus 0.31, or 0.62 in ThickGateOx), to ``nw_min`` in width,
       space and joint; ``uxel::cell_end`` stops the build otherwise.
     - ``tests/check.test`` nwell-1 to nwell-29 (5 nm under and at each limit);
       ``tests/magic.test`` magic-18 to magic-20; ``tests/survey.test`` template-20
       (``nw_min`` against the deck's NW.a and NW.b). With ``nw_min`` at 0.68 on a copy,
       ten cases fail
   * - F2
     - A fault draw lowered the template's Metal3 edge keep from 0.105 to 0.095 and no
       test failed: the keeps of Metal3 and Via2 had no case.
     - low
     - A case for each, as the other layers have.
     - ``tests/check.test`` keep-6 to keep-9; ``tests/survey.test`` template-18, 18a, 19
       and 19a

2. Known limits
===============

The layout checks have known weaknesses that have no fix yet. ``uxel::check_tgo``
models ThickGateOx as each hv Activ plus 0.27 um, but Magic grows a narrow device's
"dogbone" Activ (wider at its contacts) to a wider shape, and the bridge model is
pairwise, so a chain of three hv shapes could hide a filled notch. The kit's DRC in
signoff catches both, as it did on a 0.15 um keeper of uxel_lsup_x1.

``uxel::check_nwell`` knows no nets, so it holds every pair of NWells to 0.62 um and
leaves NW.b1 (1.80 um between nets) to each cell's own numbers and the kit's DRC. It
works pair by pair: two shapes that meet over less than 0.62 um fail even where a third
widens the joint, and a neck formed by three or more shapes could pass. Its model of a
generator's well (Activ plus 0.31 or 0.62 um) was held against Magic's GDS for one lv and
one turned hv PMOS and for the built cells only.
