# uxel benches

The benches simulate the extracted uxel cells with ngspice, beside the kit's own cells where the
kit has a peer, at the corners of the locked specification. They are Tcl 8.6 scripts that run
ngspice in batch mode, one thread and one folder a run.

## 1. Files

The benches are made of these files:

| file | contents |
|---|---|
| common.tcl | corners, cells, deck header, ngspice runs, strict reading of ngspice's output |
| compare.tcl | uxel_lsup_x1 beside sg13g2_LevelUp, uxel_isoand_x1 beside sg13g2_and2_1: delays, slews, VDDH energy per cycle |
| toggle.tcl | toggle rate of a level shifter, with its second simulation and hand estimate |
| vdd_off.tcl | core supply off in each latch state: VDDH current and OUT's distance from a rail, with the kit's control and a hand value |
| report.tcl | docs/performance.md from the results |
| figures.tcl | every figure of the uxel cells that the two datasheets publish, as a list, and the change between two lists |
| lsup_x1_before_supply_off.txt | figures of uxel_lsup_x1 before its supply-off keepers, read by the report |
| figures_c_only.txt | the published figures from capacitance-only netlists (written by figures.tcl), read by the report |

## 2. Running

Under signoff, the command benches of signoff/uxel.toml run once a corner and print the figures
that the locked [[spec]] rows judge:

| bench | command | figures |
|---|---|---|
| toggle_lsup_x1 | `tclsh benches/toggle.tcl uxel_lsup_x1` | rate_mhz |
| toggle_lsdn_x1 | `tclsh benches/toggle.tcl uxel_lsdn_x1` | rate_mhz |
| vdd_off_lsup_x1 | `tclsh benches/vdd_off.tcl uxel_lsup_x1` | ivddh_na, rail_dist_frac |

`signoff sim signoff/uxel.toml BENCH --corner NAME` runs one of them, and `signoff run
signoff/uxel.toml --only spec -j 2` all of them. Outside signoff the same scripts take `-corner
NAME -dir DIR`, and `-netlist PATH` in place of the build's netlist.

`make bench` runs the comparison, the toggle rate of every shifter and of sg13g2_LevelUp, and
the supply-off bench of every up-shifter at every corner, at most two at once, into
build/bench/CORNER/, and writes build/bench/performance.md. The report also reads the
characterisation results of `make libs` (build/char), whose figures it sets beside
figures_c_only.txt in its section 6. `make performance` copies that report to
docs/performance.md. One run is `make bench-compare-CORNER`,
`make bench-toggle-CORNER-CELL` or `make bench-vddoff-CORNER-CELL`.

## 3. Corners, netlists and decks

The corners are read from the [[corner]] tables of signoff/uxel.limits.toml (name, process, vdd,
temp, params.vddh); a key, value or line there that the reader does not know fails. The MOS
model section follows the process (tt gives mos_tt, ss gives mos_ss). Every deck starts with
the header of its corner, written by one procedure: under signoff it includes
`$SIGNOFF_HEADER` after checking its MOS sections, temperature and supplies, and elsewhere it
writes the same lines from the lock.

Our cells' ports and rails come from cells/registry.tcl; a pin named ISO is held low and EN
high while the data input is measured. The netlists are the build's, build/extracted/CELL.spice
(`make extract`), or `$SIGNOFF_NETLIST` under signoff. The kit's peers are defined in
common.tcl and simulated from the kit's own files under `$PDK_ROOT`. Each input is a straight
ramp to its own rail, 20-80 % in 0.100 ns, and each load is 10 fF a unit of drive.

## 4. Toggle rate

The toggle rate is the highest rate of a 50 % square wave on the input at which OUT swings from
<= 10 % to >= 90 % of its own rail in every cycle 4 to 20, with exactly one rise and one fall
through 50 % in each input cycle. A MAX and a MIN `.meas` are read over each cycle, and the
crossings are counted from the `wrdata` waveform. A probe is reached, not reached or an error,
and an error ends the search as a failure.

The search tries 50 MHz, which must be reached, and 2.9 GHz, which must not, then bisects with
12 probes (resolution 0.70 MHz). The input ramp fills the half period at 3 GHz, so no rate above
that can be asked of any cell. A range end is never the figure: a range that misses on either
side fails. The range holds both shifters with room, as this run of `make bench` at git
46fd5ba (docs/performance.md) shows:

| cell | typ_1p20V_3p30V_25C | slow_1p08V_3p00V_125C |
|---|---|---|
| uxel_lsup_x1 | 1159.1 MHz | 645.6 MHz |
| uxel_lsdn_x1 | 1447.9 MHz | 982.4 MHz |

Above its rate the down-shifter holds OUT high, with MIN near VDD in every cycle. Its input
stage trips near 0.57 V (architecture section 5), so its inner node can rise only in the short
part of each cycle that IN spends below that.

The found rate gets a second simulation, its own deck with a step ten times finer (period /
2000) and an ASCII raw file read by toggle.tcl: 0.98x the rate must be reached and 1.02x not,
or the bench fails. The hand estimate (the half period as the slower edge's delay plus half
its 10-90 % transition) stays a listed miss of tests/toggle.test, recorded at 1.64x.

## 5. Core supply off

VDD, IN and any EN are held at 0 V while VDDH ramps to its corner value in 10 ns and, in a
second run, in 1 us, then holds for 1 ms. Each run sets one latch state, node A high or node A
low, so a corner has four runs (two ramps, two states), each in a folder of its own. The figures
are the greatest VDDH current (nA) and OUT's greatest distance from the nearer rail (of VDDH)
over the last 10 us, each the worst of the four runs, printed with the state and ramp that gave
it.

The state is set by a current source between the latch nodes a and b of the cell (`ISET xu.b
xu.a` for A high, `ISET xu.a xu.b` for A low), 1 uA from t = 0 to 1 us after the ramp's end,
then falling linearly to exactly 0 at 2 us after it. A ramp alone picks one state, and at the
slow corner the state that the ramp from t = 0 leaves out draws 1.6 times more (review V1). The
source is 0 for the last 998 us of the run, so nothing draws or injects current during the
window. In 30 us probe runs, 1 nA already set either state at both corners and both ramps, and 1 uA
lifts the high node only 12 mV (typical) to 39 mV (slow) above VDDH while it is on. Node A must
lie above VDDH / 2 for A high, and below it for A low, both when the source has reached 0 and at
the end of the run. Otherwise the bench fails, naming the state, the ramp and the voltages of
both latch nodes.

The step is capped at 10 ns for the whole run, and the runs integrate with gear. In the planning
runs the trapezoidal rule left the VDDH current ringing by +-1.6 uA from step to step and once
held the kit's LevelUp at its midpoint at 111 uA. The kit's sg13g2_LevelUp runs beside the
cell in every run with its own VDDH source and must draw below 1 nA, or the bench fails. abstol
is 1 fA, since the default 1 pA is the size of a sound cell's current.

The hand value takes each run's settled state and splits the cell's nodes into high (above
VDDH / 2) and low ones. Every device with terminals on both sides is run alone in DC at its end
voltages, with its sizes from the extracted netlist, and the currents out of its high terminals
are summed. By KCL this sum is the VDDH current of a settled cell, so it must lie within 0.8 to
1.25 of the run's in every run; a factor of 2 either way fails the bench. The voltage of every
node of the netlist is measured at the end, including the pieces of a net that only wire
resistors reach. A wire resistor joins two pieces of one net, so one with both ends on one side
carries no current across the cut. A resistor that spans the cut would put a net at two levels,
and it fails the bench, as does any element other than a MOS device, a wire resistor or a
capacitor.

The four runs of uxel_lsup_x1 (make bench, on its capacitance-only netlist, at git 81e5fa0,
2026-12-20) gave these figures:

| corner | latch state | VDDH current (pA) | hand value (pA) | hand / run |
|---|---|---|---|---|
| typ_1p20V_3p30V_25C | A high | 0.8958 | 0.8957 | 1.000 |
| typ_1p20V_3p30V_25C | A low | 0.4844 | 0.4844 | 1.000 |
| slow_1p08V_3p00V_125C | A high | 63.33 | 63.33 | 1.000 |
| slow_1p08V_3p00V_125C | A low | 38.51 | 38.51 | 1.000 |

On an rc netlist the VDDH current comes in steps of about 28 fA: in a probe of uxel_lsup_x1's rc
netlist at typical it took four values 28.4 fA apart, about one unit in the last place of 3.3 V
across the 0.0165 Ohm wire from the VDDH port, and the hand value lay one to one and a half
steps from the run. No up-shifter is simulated on an rc netlist now (signoff/pending,
plan:rc:uxel_lsup_x1).

Both ramps gave the same figures. Four runs take about 3 minutes of one core a corner.

## 6. Failures

A bench that can't decide exits non-zero, names the cause and prints no figure. That covers a
missing netlist or tool, an ngspice error or non-zero exit, a warning, a missing, repeated or
garbled `.meas` line, a cut or garbled waveform or raw file, a range end reached or missed, a
second simulation that disagrees, a control at or above 1 nA, a latch state that was not held,
a wire resistor across the hand value's cut and a hand value out of its band.
`make bench` still writes its report, with the failures in its last section.

## 7. Tests

tests/bench.test, tests/toggle.test, tests/vdd_off.test and tests/figures.test hold the
benches' tests, run by `make test` on the build's extracted netlists. A test that stays failing
is a listed miss in tests/cases/toggle_listed_misses.txt, bench_listed_misses.txt or
vdd_off_listed_misses.txt, with its figure and a tolerance: it fails when its figure leaves the
tolerance, and when it passes.
tests/faults/vdd_off_trap_long_step.patch is a deliberate bug that vdd_off.test plants in a copy
of benches/ to show that the control catches it. tests/faults/vdd_off_no_state_source.patch
leaves the state's current source out, so the A high run comes up A low and the bench must
fail.
