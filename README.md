# uxel

uxel is a small cell library of 1.2 V to 3.3 V level shifters and isolation cells
for the IHP SG13G2 open process kit. It serves test-structure designers who tape out
on SG13G2 shuttles: the cells sit in kit rows beside kit flip-flops, cross between
the core supply VDD (1.2 V) and VDDH (3.3 V), and are padded out as structures that
measure how fast they toggle.

Every layout is generated: Tcl procedures (namespace `uxel::`, in um) drive Magic
8.3's device generators for `sg13_lv_nmos`, `sg13_lv_pmos`, `sg13_hv_nmos` and
`sg13_hv_pmos` with the kit's Magic tech file, and add rails, ties, wires and pins
from one row template (`tech/uxel_template.tcl`). No kit cell is copied.
The plan is in the project's shared architecture page; the review table is
`docs/review.md`; open items are in `signoff/pending`.

## Cells

| cell | function | supplies | edges |
|---|---|---|---|
| uxel_lsup_x1 | OUT = IN, IN on VDD, OUT on VDDH | VDD, VDDH, VSS | K (left), H (right) |
| uxel_lsdn_x1 | OUT = IN, IN from 0 to VDDH, OUT on VDD | VDD, VSS | K, K |
| uxel_isoand_x1 | Y = A & !ISO (ISO = 1 clamps Y to 0), on VDD | VDD, VSS | K, K |
| uxel_tapdh | substrate and NWell ties, double height | VDD, VSS | K, K |
| uxel_filldh | fill, double height | VDD, VSS | K, K |

Site `uxel_dh` (tech/uxel_dh.lef): 0.48 x 7.56 um, two kit rows, SYMMETRY X Y.
Rails: VSS at y = 0 and 7.56 um, VDD at 3.78 um (Metal1, 0.44 um); VDDH is a Metal3
stripe at y = 5.04 um.

## Install

The machine needs Magic 8.3, xschem, netgen, KLayout, ngspice and tclsh with tcltest,
the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), and the `signoff` command.
`signoff` is a tool this project needs: it is the project's sign-off, and only its
last line `SIGNOFF PASS` is signed off (`SIGNOFF OPEN` means that every failure is a
row of `signoff/pending`). `.ci/run` installs what it can and names any missing tool.

## Build and test: two commands

    make          # builds every cell and view: layouts, GDS, LEF (make cells) and CDL (make cdl)
    make check    # the tcltest suites, then `signoff run signoff/uxel.toml` whole, then signoff/pending

Other targets: `make cells` (layouts and LEF only), `make cdl` (xschem netlists),
`make extract` (netlists with parasitics, from `signoff extract`), `make views` (copies
the rebuilt CDL and LEF over the committed ones in cdl/ and lef/), `make test` (tcltest
only), `make bench` (uxel beside the kit's cells at both corners: delays, slews, VDDH
energy, toggle rate; benches/README.md) and `make performance` (writes
docs/performance.md from a bench run). Built files go to build/.

## Layout of the repository

| path | what |
|---|---|
| tech/uxel_template.tcl | the row template: every shared number, with the kit rule it answers |
| tech/uxel_dh.lef | the site |
| tcl/uxel/ | package uxel: checks (plain Tcl), layout procedures (Magic), GDS date zeroing |
| cells/CELL/ | CELL.tcl (layout generator), CELL.sch and CELL.sym (xschem, drawn by hand) |
| cdl/, lef/ | generated from the schematic and the layout; committed; rebuilt and compared by signoff |
| verilog/ | functional models |
| signoff/ | uxel.toml (the configuration), uxel.limits.toml (locked), pending |
| tests/ | tcltest suites; tests/cases own inputs, tests/fixtures inputs taken from elsewhere, tests/faults deliberate test bugs |
| docs/ | review table and reports |

## Sign-off and faults

`signoff/uxel.toml` includes the locked `signoff/uxel.limits.toml` (kind cells, kit
ihp-sg13g2, the corners typ_1p20V_3p30V_25C and slow_1p08V_3p00V_125C with VDDH 3.30 V
and 3.00 V). It names the cells, VDDH's bias, the levels of IN and OUT, kit neighbours
for the abutment check, an area goal for uxel_lsup_x1, the committed views that must
equal the rebuilt ones, and the faults that must be caught:

| fault | how it is planted | must fail |
|---|---|---|
| cut_latch_node | tests/faults/cut_latch_node.patch: no Via1 on MNA's drains, so latch node A is cut from them | lvs, logic |
| tgo_cut | tests/faults/tgo_cut.py: a KLayout step cuts ThickGateOx over MON's gate in the built GDS | lvs, drc |
| vddh_short | tests/faults/vddh_short.patch: a Via1-Via2 stack from the VDDH stripe to the VDD rail | lvs |
| isoand_a_iso_swap | tests/faults/isoand_a_iso_swap.patch: the A and ISO labels stay; the nets under them are swapped | lvs |

What is not built or not met yet is in `signoff/pending`, a row each with its reason.
