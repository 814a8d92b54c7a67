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

The shifter bench drives napix_shift_up from VDDD through 1 kOhm into 0.5 pF on each output, the array's gate lines, and napix_shift_down from a VDDA edge into 10 fF. After the delays at the corner's own supplies it lowers VDDD from 1.08 V in 0.06 V steps, at most ten, and keeps the last level at which both outputs cross VDDA/2 within half a clock of each input edge.

## Results

The committed table comes from one `make crossings` run of 2026-12-24 on the schematic view (transistor netlists with estimated wire loads), after the power-down change to napix_bias. It took 200 CPU seconds for 28 runs. Every judged row was met at every crossing, so no block needed a change and no crossing was added to CI. The whole-macro benches, mismatch and extracted views were not run at the crossings.

| Corner | Pedestal (mV) | Lit pixel current (uA) | Phase margin (deg) | Start-up (us) | Lowest toggling VDDD (V) | Slower shifter edge (ns) |
|---|---|---|---|---|---|---|
| slow_cold | -0.10 | 1.34 | 96.4 | 0.56 | 0.96 | 3.16 |
| fast_hot_low | 0.98 | 0.90 | 78.6 | 0.18 | 0.72 | 2.23 |
| slow_bcs | -0.51 | 1.81 | 86.9 | 0.14 | 0.96 | 2.94 |
| fast_wcs | 2.61 | 0.64 | 86.9 | 0.30 | 0.72 | 1.88 |
| fast_cold | 1.27 | 1.96 | 87.3 | 0.13 | 0.78 | 1.33 |
| skew_sf | 1.33 | 1.64 | 92.4 | 0.32 | 0.90 | 2.20 |
| skew_fs | 1.06 | 1.57 | 91.6 | 0.33 | 0.84 | 2.33 |

The level shifters toggle down to 0.90 V of VDDD at skew_sf and 0.84 V at skew_fs, so the latch keeps 0.18 V of margin at the worst skew. The smallest margin is at the locked slow_cold corner (0.96 V). The two edges of napix_shift_up differ by at most 0.96 ns, which changes the 64-clock window by under 0.1 LSB at 90% of full scale.

At fast_cold the pixel dummies still turn on after their switches, since the total pedestal is 1.27 mV (reset 2.46 mV, freeze -0.22 mV). The largest pedestal is at fast_wcs, 2.61 mV (reset 3.72 mV), 0.39 mV inside the 3 mV budget.

The pixel bench lights one pixel at 16 nA for 55 clocks, as the focus bench lights its four focused pixels, so four times its current estimates the focused sum against the 7 uA full scale. That estimate is 112% of full scale at fast_cold and 103% at slow_bcs, where the smaller storage capacitance gives a drop of 0.63 to 0.64 V instead of 0.6 V. The focused code of the focus bench can therefore clip at 255 at these two crossings. The whole-macro focus bench at fast_cold is run separately, and slow_bcs was not run on the whole macro.

Since that run, I_DEINT was raised to 2.125 uA and C_INT to 24 pF, so full scale is 8.5 uA and the same estimate falls to 92% at fast_cold and 85% at slow_bcs. Fast and cold is held in CI by the napix_macro configuration, whose mismatch frames of the whole macro read a focused code of 237 to 239 there (schematic tile, signoff sim). Slow_bcs was not rerun on the whole macro, and the crossing table was not rerun after the change.
