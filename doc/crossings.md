# Corner crossings

The locked corners pair slow devices with low supply, cold and worst-case passives, and fast devices with high supply, heat and best-case passives. The specification's ranges allow other combinations, so each block's shortest bench is also run once at the crossings below, outside CI. The crossings are corners of their own in `crossings/napix_crossings.toml`, which includes the sign-off configuration with its benches, cells and rows and adds the shifter bench and three rows of its own.

| Corner | Process | VDDA (V) | VDDD (V) | Temperature (C) | Passives | Why |
|---|---|---|---|---|---|---|
| slow_cold | ss | 3.0 | 1.08 | -40 | wcs | the locked slow corner |
| fast_hot_low | ff | 3.0 | 1.08 | 105 | bcs | fast and hot at low supply |
| slow_bcs | ss | 3.0 | 1.08 | -40 | bcs | slow devices with small passives |
| fast_wcs | ff | 3.6 | 1.32 | 105 | wcs | fast devices with large passives |
| fast_cold | ff | 3.6 | 1.32 | -40 | bcs | highest pixel current, tightest timing of the pixel dummies |
| skew_sf | sf | 3.6 | 1.08 | -40 | typical | weakest shifter pull-down against its latch |
| skew_fs | fs | 3.6 | 1.08 | -40 | typical | the opposite skew |

The two passive crossings keep the supply and temperature of the locked corner whose devices they share, so that only the passives change.

## Running the crossings

Run every bench at every crossing with:

```
make crossings
```

`crossings/run.py` calls `signoff sim` once for each bench and corner, with one thread a run and two runs at a time, and writes `crossings/table.md` and `crossings/results.csv`. The status of each judged row is signoff's own. Figures that no row judges are recorded beside the rows, and a run or figure that is missing is written down as failed. The script exits non-zero when any row is not met. You can narrow a run with `--bench` and `--corner`, which then writes its table under `build/crossings` and leaves the committed one alone.

| Bench | Deck | Judged rows | Recorded figures |
|---|---|---|---|
| pixel | tb/pixel.sp | pedestal, within 3 mV either way | lit pixel's current and drop, both pedestals, VRST |
| integrator | tb/integrator.sp | integrator_pm, at least 55 deg | unity-gain frequencies, offset, loop gain |
| startup | tb/startup.sp | startup, at most 10 us | |
| shifter | tb/shifter.sp | shifter_vddd_min, at most 1.08 V; shifter_delay, at most 25 ns | each edge's delay and their difference, napix_shift_down's delays |
| focus (whole macro, fast_hot_low and slow_bcs only) | tb/frames.py focus | ratio, function, active_power | exposure, focused drop, uniform and focused codes |
| linearity (whole macro, fast_hot_low and slow_bcs only) | tb/linearity.py | linearity, at most 4 LSB | lowest V(OUT) of the 90% frame, signed error at each point, the sink current of the dark frame |
| overrange (whole macro, fast_hot_low and slow_bcs only) | tb/frames.py overrange | overrange, at least 255 | |

The shifter bench drives napix_shift_up from VDDD through 1 kOhm into 0.5 pF on each output, the array's gate lines, and napix_shift_down from a VDDA edge into 10 fF. After the delays at the corner's own supplies it lowers VDDD from 1.08 V in 0.06 V steps, at most ten, and keeps the last level at which both outputs cross VDDA/2 within half a clock of each input edge.

## Results

The committed table comes from one `make crossings` run of 2026-12-25 on commit 25f7f3b, with the tile, the bias block and the integrator extracted (capacitance) and the other blocks as transistor schematics. It took 3110 CPU seconds for 34 runs, of which the six whole-macro runs took 2673. Every judged row was met at every crossing, so no block needed a change and no crossing was added to CI. Mismatch was not run at the crossings.

| Corner | Pedestal (mV) | Lit pixel current (uA) | Phase margin (deg) | Start-up (us) | Lowest toggling VDDD (V) | Slower shifter edge (ns) |
|---|---|---|---|---|---|---|
| slow_cold | -1.53 | 1.62 | 94.5 | 0.57 | 0.96 | 3.16 |
| fast_hot_low | -0.02 | 0.79 | 76.6 | 0.17 | 0.72 | 2.23 |
| slow_bcs | -1.91 | 1.60 | 85.0 | 0.13 | 0.96 | 2.94 |
| fast_wcs | 1.75 | 0.79 | 84.5 | 0.31 | 0.72 | 1.88 |
| fast_cold | -0.65 | 1.75 | 84.9 | 0.13 | 0.78 | 1.33 |
| skew_sf | -0.58 | 1.72 | 89.8 | 0.31 | 0.90 | 2.20 |
| skew_fs | -0.84 | 1.64 | 89.5 | 0.31 | 0.84 | 2.33 |

The pixel bench searches its exposure at each crossing, so every lit pixel above drops 0.601 to 0.605 V. The level shifters toggle down to 0.90 V of VDDD at skew_sf and 0.84 V at skew_fs, so the latch keeps 0.18 V of margin at the worst skew; the smallest margin is at the locked slow_cold corner (0.96 V). The two edges of napix_shift_up differ by at most 0.96 ns, which changes the 64-clock window by under 0.1 LSB at 90% of full scale. The largest pedestal is at fast_wcs, 1.75 mV (reset 3.79 mV, freeze 2.48 mV), inside the 3 mV budget, and at fast_cold the pixel dummies still turn on after their switches (total -0.65 mV).

The whole macro at the two crossings of low VDDA and best-case passives:

| Crossing | Exposure (clocks) | Focused drop (V) | Codes, 64 and 4 pixels | Ratio | Power (mW) | Linearity (LSB) | Error at 10, 50, 90% (LSB) | Lowest V(OUT), 90% frame (V) | Over-range codes |
|---|---|---|---|---|---|---|---|---|---|
| fast_hot_low | 55 | 0.600 | 8, 96 | 12.0 | 0.28 | 0.60 | 0.14, 0.12, -0.60 | 0.438 | 255, 255 |
| slow_bcs | 55 | 0.600 | 15, 192 | 12.8 | 0.27 | 0.17 | 0.16, -0.04, -0.17 | 0.433 | 255, 255 |

At both crossings the 90% frame takes OUT down to 0.43 to 0.44 V, about 0.1 V lower than the review's estimate of 0.54 V. The codes stay within 0.6 LSB of the line, so the integrator holds SUM and the sink's compliance is not reached: in de-integration the sink sits at SUM, at VCM. The sink's current into OUT in each window fell in proportion to the frame's slope, to 2.117, 2.095 and 2.072 uA at 10, 50 and 90% against 2.123 uA dark (fast_hot_low, the frames' window_ideint figures in the run's logs), which is the drawn sink node's displacement current and no loss of current (doc/design_notes.md, Benches). The focused code of the whole macro is 96 at fast_hot_low and 192 at slow_bcs, below full scale. Against the review's run of these crossings (commit db8146d, schematic bias and integrator, EXP 55), the focus codes were 8, 18, 97 and 15, 41, 194 and the linearity 0.75 and 1.00 LSB.

The pixel bench's lit pixel estimates the focused sum as four times its current: 7.0 uA or 83% of the 8.5 uA full scale at fast_cold and 6.4 uA or 75% at slow_bcs, at a 0.6 V drop. Fast and cold is held in CI by the napix_macro configuration, whose mismatch frames of the whole macro read the focused code there (README, Results).
