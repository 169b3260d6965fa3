# uxel

uxel is a small library of 1.2 V to 3.3 V level shifters and isolation cells for the IHP
SG13G2 open PDK. The cells sit in kit rows beside kit flip-flops, cross between the core
supply VDD (1.2 V) and VDDH (3.3 V), and are meant to be padded out as shuttle test
structures that measure how fast they toggle.

Every layout is generated. Tcl procedures (namespace `uxel::`, in um) place devices only
through Magic 8.3's generators for `sg13_lv_nmos`, `sg13_lv_pmos`, `sg13_hv_nmos` and
`sg13_hv_pmos` with the kit's Magic tech file, and add rails, ties, wires and pins from one
row template (`tech/uxel_template.tcl`). No kit cell is copied.

## 1. Cells

The library holds the cells below. Sizes are from the committed LEF; edges are K (the VDD
NWell band reaches the edge, as in the kit's cells) or H (no NWell within 2.10 um).

| cell | function | supplies | size (um) | area (um2) | edges |
|---|---|---|---|---|---|
| uxel_lsup_x1 | OUT = IN, IN on VDD, OUT on VDDH | VDD, VDDH, VSS | 8.64 x 7.56 | 65.32 | K, H |
| uxel_lsdn_x1 | OUT = IN, IN from 0 to VDDH, OUT on VDD | VDD, VSS | 4.32 x 7.56 | 32.66 | K, K |
| uxel_isoand_x1 | Y = A & !ISO (ISO = 1 clamps Y to 0), on VDD | VDD, VSS | 2.88 x 7.56 | 21.77 | K, K |
| uxel_tapdh | substrate and NWell ties | VDD, VSS | 0.96 x 7.56 | 7.26 | K, K |
| uxel_filldh | fill | VDD, VSS | 0.48 x 7.56 | 3.63 | K, K |

uxel_lsup_x1 is a cross-coupled latch on VDDH set by two hv NMOS from the VDD domain. Two
hv NMOS keepers (MKA, MKB) make it a full CMOS latch, so with VDD off it rests at the rails
and draws leakage only. uxel_lsdn_x1 needs no VDDH pin, because its input stage is an hv
inverter on VDD. Measured delays, slews, energies and toggle rates beside the kit's own
cells are in `docs/performance.md`.

## 2. Site, rails and pins

All cells use the site `uxel_dh` (`tech/uxel_dh.lef`), 0.48 x 7.56 um, which is two kit
CoreSite rows with SYMMETRY X Y. The rails are listed below.

| rail | layer | place |
|---|---|---|
| VSS | Metal1, 0.44 wide | y = 0 and 7.56 |
| VDD | Metal1, 0.44 wide | y = 3.78 |
| VDDH | Metal3, 0.44 wide | y = 5.04 (up-shifters only) |

Signal pins are Metal1. Each holds a Via1 cut on a crossing of the block's tracks in every
orientation (N, FN, FS, S). The block uses `block/make_tracks.tcl`, which lays Metal1 to
Metal5 at the technology LEF's pitches (0.42 up, 0.48 across) aligned with the rows.

The platform's power grid drops a Metal1-to-TopMetal1 via stack wherever a rail crosses a
TopMetal1 strap, before any cell is placed, so a cell can land under one anywhere along
its three rails. The stack's Metal2 is 0.29 um high, so no cell draws Metal2, Via1 or Via2
within 0.355 um of a rail's centre line, nor Metal3 within 0.31 um, and `uxel::rect` stops
the build on such a shape. Nets cross the VDD rail in GatPoly (`uxel::jumper`), where the
rail's tie Activ is broken.

Every NWell of a cell, drawn or painted by a PMOS generator (Activ plus 0.31 um, or 0.62 um
for hv), must be at least 0.62 um wide and keep 0.62 um from every NWell that it does not
touch (NW.a, NW.b), and `uxel::cell_end` stops the build otherwise. The check does not
know nets, so the 1.80 um between the VDD band and a VDDH island (NW.b1) is held by the
cell's own numbers and by the kit's DRC.

The side edges are drawn for any kit neighbour. `tech/edge_survey.py` reads every cell of
the kit's standard-cell GDS and writes how far each layer reaches past a side edge, by
height band, to `tech/kit_edges.txt` (`make survey`, committed by `make survey-view`, held
equal to a fresh one by signoff). The kit's NWell reaches 0.30 um past an edge and its pSD
0.16 um in the PMOS band, so a VDDH island keeps 2.10 um from an edge and device pSD
0.47 um. uxel_filldh, too narrow to keep pSD back, carries the kit's PMOS-band pSD across
its width as the kit's fillers do; Magic derives pSD from P+ Activ only, so the generator
writes those boxes into the GDS (`uxel::psd_band`). `tests/survey.test` holds the template's
edge numbers against the survey, and `library.abuts` in `signoff/uxel.toml` names the kit
cells that reach furthest, so that signoff's abutment check lays them beside every cell.

## 3. Install

The machine needs Magic 8.3, xschem, netgen, KLayout with its Python module, ngspice,
python3 (3.11 or later) and tclsh with tcltest, the IHP SG13G2 kit under `$PDK_ROOT`
(default /opt/pdk), OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow) with
openroad, yosys and OpenSTA's `sta` for `make block`, and the `signoff` command. `signoff` is a tool this project needs: it
is the project's sign-off, and only its last line `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failure is a row of `signoff/pending`. `.ci/run` installs
what it can and names any tool that is missing.

## 4. Build and test

Two commands build and check everything.

    make          # every cell and view: layouts, GDS, LEF, CDL, extracted netlists, Verilog models
    make check    # make, make libs and make block, the tcltest suites, make kitlvs and make antenna, signoff run, signoff/pending

The targets below make one view or run each. Built files go to `build/`.

| target | what it does |
|---|---|
| `make cells` | layouts, GDS and LEF from `cells/CELL/CELL.tcl` (Magic) |
| `make cdl` | CDL from each hand-drawn schematic (xschem) |
| `make extract` | netlists with parasitics from `signoff extract`, in `build/extracted/` |
| `make views` | copies the rebuilt CDL and LEF over `cdl/` and `lef/` |
| `make survey` | the kit edge survey (`tech/edge_survey.py`) into `build/survey/kit_edges.txt` |
| `make survey-view` | `make survey`, then copies the table over `tech/kit_edges.txt` |
| `make libs` | characterises every cell with devices at both locked corners into `build/lib/` (`char/`) |
| `make lib` | `make libs`, then copies both Liberty files over `lib/`, only when every cell and corner passed |
| `make verilog` | Verilog models from the committed typical Liberty (`char/verilog.tcl`), copied over `verilog/` once all are built |
| `make test` | the tcltest suites (`tests/*.test`); it builds `make extract` first, so the layouts, CDL and extracted netlists are current |
| `make kitlvs` | the kit's `run_lvs.py --combine_devices`, strict port mode, on each cell with devices against `cdl/CELL.cdl` |
| `make antenna` | the kit's `run_drc.py --antenna_only` on every cell; fails on any marker |
| `make bench` | uxel beside the kit's cells at both locked corners, and every published figure against the capacitance-only netlists; it builds `make libs` first (`benches/README.md`) |
| `make performance` | `make bench`, then copies its report to `docs/performance.md` |
| `make block` | the routed block: ORFS (platform ihp-sg13g2, `block/config.mk`) into `build/block`, then its datasheet `build/block/block.md` (`block/report.tcl`), a picture in `build/block/uxel_block.png` and `make block-guard` on the routed database |
| `make block-netlist` | the block's netlist from `block/lanes.tcl` into `build/block-netlist/`, which `make all` builds and signoff compares with `block/uxel_block.v` |
| `make block-doc` | `make block`, then copies its datasheet to `docs/block.md` |
| `make density` | the highest utilisation at which the block and its kit-only twin legalise, into `block/density.txt` (not in CI) |
| `make block-gds` | streams the routed block's GDS again from its DEF and the cells in `build/gds`, with no new placement or route |
| `make block-guard UXEL_ODB=PATH` | fails when a 3.3 V net of the routed database reaches anything but a VDDH-level uxel pin, or a block port (`block/vddh_guard.tcl`) |

`make kitlvs` reads its verdict from the LVS database that `run_lvs.py` writes, because
the script exits 0 on a mismatch. The tap and fill cells are not given to it. They hold no
device, so the kit's deck has nothing to compare and fails them, as it fails the kit's own
sg13g2_fill_1. The GDS of every cell carries the top cell's port labels only, so the
device generators' own labels (D, S, G) never merge into port names.

## 5. Characterisation

`char/char.tcl` characterises one cell at one corner in ngspice, on the netlist with
parasitics that `signoff extract` writes (`build/extracted/CELL.spice`), the one that
signoff simulates again. It carries wire resistance as well as capacitance (`parasitics =
"rc"`), with two exceptions that `signoff/pending` lists. Magic's extraction deck has no
sheet resistance for GatPoly, so a rail crossing carries only its Conts (15 Ohm each;
`tests/rc.test` sets the ISO crossing of uxel_isoand_x1 against the kit's ITF and shows
what the rest would move). uxel_lsup_x1 is extracted with capacitance only, because in
its rc netlist the lower VSS rail reaches the VSS port only through 4.1 kOhm of
substrate, and OUT never rises. The corners are read from `signoff/uxel.limits.toml`. Each cell and corner is one process in its own
folder under `build/char/`, with one ngspice thread. `char/liberty.tcl` writes
`lib/uxel_typ_1p20V_3p30V_25C.lib` and `lib/uxel_slow_1p08V_3p00V_125C.lib` from the results.

The arcs follow from each output's function in the registry. Every input vector of the
other inputs under which the output follows an input is a side state, and at each point
the slowest side state is kept. The grid is the kit's 7 x 7 (input slew 0.0186 to
2.5074 ns at 20 to 80 %, load 0.001 to 0.3 pF). One deck walks it with `alterparam`,
both input edges a run and a 10 ps maximum step. A coarse probe run first measures how
long the output takes to settle, and each half period is that time at its load with
margin. A run whose output is not within 1 % of its rail at the end of a half period is
run again with twice the time. Where a parabola through three grid points leaves the
straight line by more than 5 % and 2 ps at an interval's midpoint, that midpoint is added
to the arc's index (at most two an axis).

The Liberty follows the kit's units and thresholds (ns, pF, pW; 50 % delays of each
pin's own rail, 20 to 80 % slews, `slew_derate_from_library` 1). The table below lists
what each cell carries beyond its arcs.

| cell | attributes |
|---|---|
| uxel_lsup_x1 | `is_level_shifter`, `level_shifter_type` LH, input and output voltage ranges, `level_shifter_data_pin` on IN |
| uxel_lsdn_x1 | as above with HL; IN has `related_power_pin` VDD and `input_signal_level` VDDH, because the cell has no VDDH pin |
| uxel_isoand_x1 | `is_isolation_cell`, `isolation_cell_enable_pin` on ISO, `isolation_cell_data_pin` on A |
| uxel_tapdh, uxel_filldh | area and `pg_pin`s only, `dont_touch` and `dont_use` |

Every cell has `voltage_map` entries VDD, VDDH and VSS, `pg_pin` groups, and
`related_power_pin` and `related_ground_pin` on each signal pin. Energy tables hold the
energy the supplies deliver in each half period, less leakage, and less the load's
C V^2 on the output's rise. Leakage is the power of every source, inputs included, at
the operating point of each input vector. Pin capacitance is the input source's charge
over the swing at the smallest load.

Any failure ends `make lib` with a non-zero status naming the cause: a missing netlist, an
ngspice error, a measurement that does not come, a delay or slew that falls as the load
grows, an unknown corner or cell. `lib/` changes only when both corners are complete.

## 6. Routed block

`make block` places and routes the cells beside the kit's cells with
OpenROAD-flow-scripts, platform ihp-sg13g2, from the committed LEF and Liberty and the
cells' GDS. The netlist `block/uxel_block.v` is written by `block/lanes.tcl` (`make
block-netlist`, lane count `BLOCK_LANES` in the Makefile, 48 today), and signoff holds it
equal to a fresh one. Each lane runs from an sg13g2_dfrbpq_1 launch flop through
uxel_isoand_x1 and uxel_lsup_x1 onto a 3.3 V net, then through uxel_lsdn_x1 into a capture
flop, and one more flop holds the isolation enable. The floorplan is set by
`block/config.mk` (CORE_UTILIZATION, and PLACE_DENSITY_LB_ADDON for global placement). The uxel_dh rows sit on every other
CoreSite row, and the block's own `block/make_tracks.tcl` lays the tracks.

VDDH is a secondary power net with Metal3 straps over the VDDH pins of both row flips, a
TopMetal1 strap, its own ring and a block pin. The flow stops when a VDDH pin is off the
net at the power-grid step, and when no strap reaches one after placement. The 3.3 V nets
and the shifters are dont_touch from the floorplan on, so the resizer buffers none of them,
and after routing `block/vddh_guard.tcl` fails if such a net reaches any pin but a
VDDH-level uxel pin.

Every uxel cell ties its own wells, as the kit's cells do, and the kit's latch-up rules
(LU.a, LU.b) pass on the routed block without periodic taps. The flow's tapcell step
therefore puts uxel_tapdh only at both ends of every uxel_dh row, and stops if a row end
has none. uxel_filldh fills one-site gaps. The block's area, cells, wiring and slack at
both corners are in `docs/block.md`.

`make density` (not in CI) finds the highest CORE_UTILIZATION at which detailed
placement legalises the block and a kit-only twin of the same lanes, each run as `make
block` runs it, port buffers in. It writes each limit to `block/density.txt` both as the
setting and as the final utilisation of the run at that setting (cell area over core area
after detailed placement, from report_design_area), and the datasheet quotes both.

## 7. Adding a cell

A new cell needs three things:

1. A folder `cells/CELL/` with the layout generator `CELL.tcl`, the schematic `CELL.sch`
   and its symbol `CELL.sym`.
2. Its entry in `cells/registry.tcl`: role, ports in order, inputs, outputs, supplies, the
   rail of each signal pin, the two side edges and each output's function. The Makefile, benches, layout checks and
   tests read the cell list from there.
3. Its name in `[library] cells` of `signoff/uxel.toml` and, for a cell with signal pins,
   a `[[cell]]` entry with the same port order. `tests/registry.test` holds the two equal.

Then `make views` writes `cdl/CELL.cdl` and `lef/CELL.lef`, which are committed. Once the
cell is in the committed Liberty, `make verilog` writes `verilog/CELL.v` from it: the
output functions, which must equal the registry's, and specify delays at the middle point
of the delay template's index; supply ports only under `ifdef USE_POWER_PINS.

## 8. Sign-off and faults

`signoff/uxel.toml` includes the locked `signoff/uxel.limits.toml` (kind cells, kit
ihp-sg13g2, the corners typ_1p20V_3p30V_25C and slow_1p08V_3p00V_125C with VDDH 3.30 V and
3.00 V, and the specification's rows for toggle rate and core supply off). It adds the
cells, VDDH's bias, pin levels, kit neighbours for the abutment check, an area goal for
uxel_lsup_x1, the benches of the specification's rows, the committed views that must equal
the rebuilt ones, and the faults below, each of which must be caught.

| fault | how it is planted | must fail |
|---|---|---|
| cut_latch_node | `tests/faults/cut_latch_node.patch` removes the Via1 that join MNA's drains to latch node A | lvs, logic |
| tgo_cut | `tests/faults/tgo_cut.py` cuts ThickGateOx over MON's gate in the built GDS | lvs, drc |
| vddh_short | `tests/faults/vddh_short.patch` joins the VDDH stripe to the VDD rail; for routed, `make block-gds` streams the block again with the patched cell | lvs, routed |
| isoand_a_iso_swap | `tests/faults/isoand_a_iso_swap.patch` keeps the A and ISO labels and swaps the nets under them | lvs |
| kitlvs_width | `tests/faults/kitlvs_width.patch` widens one device of the isoand CDL by 0.1 um | make kitlvs |
| antenna_plate | `tests/faults/antenna_plate.py` hangs a 20 x 20 um Metal1 plate on input A in the built GDS | make antenna |

Whatever is not built or not met yet is a row of `signoff/pending`, with its reason. The
design review's findings and what covers each are in `doc/design_review.rst`.

## 9. Repository

The tree is laid out as follows.

| path | contents |
|---|---|
| `tech/` | the row template, the site, and the kit edge survey with its table |
| `tcl/uxel/` | package uxel: input and layout checks, layout procedures, GDS date, label and pSD box steps, the LEF pin check |
| `cells/` | the registry and one folder a cell |
| `cdl/`, `lef/`, `lib/`, `verilog/` | committed views (generated, compared with the rebuilt ones by signoff) |
| `char/` | the characteriser, the Liberty writer, the Verilog model writer and its Liberty reader |
| `benches/` | ngspice benches: comparison with the kit, toggle rate, core supply off in each latch state; the list of published figures |
| `block/` | the routed block: ORFS configuration, lane generator and its netlist, SDC, power grid, taps, fill, step hooks, VDDH-net guard, density search, datasheet generator |
| `verify/` | drivers of the kit's LVS and antenna decks |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | tcltest suites, own inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/`, `docs/` | the design review table, reports |
