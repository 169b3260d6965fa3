# benches

Benches that set uxel cells beside the kit's cells, at the specification's two corners.
Plain Tcl 8.6 drives ngspice in batch mode (`ngspice -b`), one thread a run.

| file | what |
|---|---|
| common.tcl | corners, cells and netlists, one ngspice run in its own folder, strict reading of its output |
| compare.tcl | uxel_lsup_x1 beside sg13g2_LevelUp, uxel_isoand_x1 beside sg13g2_and2_1: delays, slews, VDDH energy per cycle |
| toggle.tcl | toggle rate of an up-shifter (design review R9): probe, judgement, bisection, hand estimate |
| report.tcl | build/bench/performance.md from the results |

## Commands

    make bench          # both corners into build/bench/CORNER/, then build/bench/performance.md
    make performance    # make bench, then copies build/bench/performance.md to docs/performance.md
    make bench-compare-typical            # one comparison run
    make bench-toggle-slow-uxel_lsup_x1   # one toggle-rate search
    make test           # includes tests/bench.test and tests/toggle.test

`make bench` runs at most 3 ngspice processes at once (`-j3` in its sub-make).
It fails if any run fails; the report is still written and lists the failures.

## Corners

| key | name | models | VDD | VDDH | temperature |
|---|---|---|---|---|---|
| typical | typ_1p20V_3p30V_25C | mos_tt | 1.20 V | 3.30 V | 25 C |
| slow | slow_1p08V_3p00V_125C | mos_ss | 1.08 V | 3.00 V | 125 C |

## Netlists

Our cells: `build/extracted/CELL.spice`, as `signoff extract signoff/uxel.toml CELL` writes it
(after `make cells cdl`). The benches do not extract; they copy the file into the run
folder once, at the start of a run. A missing file is an error row, and the run fails.
Until `build/extracted/uxel_isoand_x1.spice` exists, `make bench` fails for that cell.
Kit cells: included from the kit, never copied.

## Comparison (compare.tcl)

- One ngspice run a corner, all four cells, each with its own input source.
- Input: a straight ramp, 0 V to the input's own rail, 20-80 % in 0.100 ns; period 10 ns.
- Load: 10 fF on each output. ISO held low, B held high.
- Delay: input at VDD/2 to output at half its own rail (VDDH/2 or VDD/2), cycle 2 of 4.
- Slew: output 20-80 %.
- VDDH energy per cycle: each up-shifter has its own VDDH source. The integral of its
  current over cycles 2 to 4, times VDDH, divided by 3. Leakage stays in; its share over
  one 10 ns cycle is listed beside it.

## Toggle rate (toggle.tcl)

- Load: 10 fF. There is no Liberty yet, so 10 fF stands in for its mid load.
- A probe: 21 periods of a square wave, time step period / 200.
- Reached: in every cycle 4 to 20, MIN <= 10 % and MAX >= 90 % of VDDH (a MAX and a MIN
  `.meas` over each cycle; never `.meas ... WHEN`), and exactly one rise and one fall
  through 50 % (counted from the `wrdata` waveform).
- Three outcomes a probe: reached, not_reached, error. An error ends the search as a failure.
- Search: 50 MHz must be reached and 2.5 GHz must not, both tried first.
  Then 12 bisection probes; resolution 0.60 MHz.
- The search takes the probe as a command prefix; tests pass fake probes.

## Hand estimate

`uxel::toggle::estimate`: the rate at which a half period equals, for the slower edge,
the delay plus half the output's 10-90 % transition (t1090 = t2080 / 0.6 * 0.8).
tests/toggle.test ngspice-2 holds the measured rate of uxel_lsup_x1 at typical to 0.6x to
1.6x of it. It is a listed miss (tests/cases/toggle_listed_misses.txt): the measured rate
is 1.7x the estimate.
