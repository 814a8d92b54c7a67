# Corner crossings

The locked corners pair slow devices with low supply, cold and worst-case passives, and fast devices with high supply, heat and best-case passives. The specification's ranges allow other combinations, so each block's shortest bench is also run once at the crossings below, outside CI. The crossings are corners of their own in `crossings/napix_crossings.toml`, which includes the sign-off configuration with its benches, cells and rows and adds the shifter, comparator and bias wake-up benches and six rows of its own.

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

`crossings/run.py` calls `signoff sim` once for each bench and corner, with one thread a run and two runs at a time (`--parallel 1` for one), and writes `crossings/table.md` and `crossings/results.csv`. The status of each judged row is signoff's own. Figures that no row judges are recorded beside the rows, and a run or figure that is missing is written down as failed. The script exits non-zero when any row is not met. You can narrow a run with `--bench` and `--corner`, which then writes its table under `build/crossings` and leaves the committed one alone.

The whole-macro benches run their frames side by side, one ngspice process a frame, and take as many at once as the run has cores in its CPU affinity (tb/napix_bench.py holds one lock file for each). `--parallel` does not reach them, so on a shared machine you cap the whole run with its affinity. For at most three ngspice processes at once, run `make rtl layout` and then `taskset -c 5,6,7 python3 crossings/run.py --parallel 1`.

| Bench | Deck | Judged rows | Recorded figures |
|---|---|---|---|
| pixel | tb/pixel.sp | pedestal, within 3 mV either way | lit pixel's current and drop, both pedestals, VRST |
| integrator | tb/integrator.sp | integrator_pm, at least 55 deg | unity-gain frequencies, offset, loop gain |
| startup | tb/startup.sp | startup, at most 10 us | |
| shifter | tb/shifter.sp | shifter_vddd_min, at most 1.08 V; shifter_delay, at most 25 ns | each edge's delay and their difference, napix_shift_down's delays |
| comparator | tb/comparator.sp | comparator_delay, at most 50 ns | the corner's ramp with its I_DEINT and C_INT, the trip level, the delay before the down-shifter |
| offset | tb/offset.sp | offset_nominal, within 1 LSB either way | start level and threshold against VCM |
| bias_wake | tb/bias_wake.sp | deint_wake, at most 0.2% | settled I_DEINT, IREF's level in power-down |
| focus (whole macro, fast_hot_low and slow_bcs only) | tb/frames.py focus | ratio, function, active_power | exposure, focused drop, uniform and focused codes |
| linearity (whole macro, fast_hot_low and slow_bcs only) | tb/linearity.py | linearity, at most 4 LSB | lowest V(OUT) of the 90% frame, signed error at each point, the sink current of the dark frame |
| overrange (whole macro, fast_hot_low and slow_bcs only) | tb/frames.py overrange | overrange, at least 255 | |

The sign-off row of the offset bench (converter_offset) is judged on 30 mismatch samples, and a nominal run judges none, so the crossings add offset_nominal on the same figure. The comparator and bias_wake rows repeat the own rows of the drawn blocks' configurations, here with both blocks extracted together.

The shifter bench drives napix_shift_up from VDDD through 1 kOhm into 0.5 pF on each output, the array's gate lines, and napix_shift_down from a VDDA edge into 10 fF. After the delays at the corner's own supplies it lowers VDDD from 1.08 V in 0.06 V steps, at most ten, and keeps the last level at which both outputs cross VDDA/2 within half a clock of each input edge.

## Results

The committed table comes from one run of 2026-12-25 on commit 99177ff, with the tile, the bias block, the integrator and the comparator extracted (capacitance) and the other blocks as transistor schematics. It ran as `taskset -c 5,6,7 python3 crossings/run.py --parallel 1` after `make rtl layout`, so at most three ngspice processes ran at once. The 55 runs took 4690 CPU seconds and 52 minutes of wall time, of which the six whole-macro runs took 3558 CPU seconds and the 21 runs of the three added benches 578. Every judged row was met at every crossing, so no block needed a change and no crossing was added to CI. Mismatch was not run at the crossings.

| Corner | Pedestal (mV) | Lit pixel current (uA) | Phase margin (deg) | Start-up (us) | Lowest toggling VDDD (V) | Slower shifter edge (ns) |
|---|---|---|---|---|---|---|
| slow_cold | -1.51 | 1.62 | 94.4 | 0.57 | 0.96 | 3.16 |
| fast_hot_low | 0.03 | 0.79 | 76.5 | 0.17 | 0.72 | 2.23 |
| slow_bcs | -1.89 | 1.60 | 84.8 | 0.13 | 0.96 | 2.94 |
| fast_wcs | 1.80 | 0.79 | 84.3 | 0.31 | 0.72 | 1.88 |
| fast_cold | -0.60 | 1.75 | 84.7 | 0.13 | 0.78 | 1.33 |
| skew_sf | -0.54 | 1.72 | 89.6 | 0.31 | 0.90 | 2.20 |
| skew_fs | -0.81 | 1.64 | 89.3 | 0.31 | 0.84 | 2.33 |

The pixel bench searches its exposure at each crossing, so every lit pixel above drops 0.601 to 0.605 V. The level shifters toggle down to 0.90 V of VDDD at skew_sf and 0.84 V at skew_fs, so the latch keeps 0.18 V of margin at the worst skew; the smallest margin is at the locked slow_cold corner (0.96 V). The two edges of napix_shift_up differ by at most 0.96 ns, which changes the 64-clock window by under 0.1 LSB at 90% of full scale. The largest pedestal is at fast_wcs, 1.80 mV (reset 3.84 mV, freeze 2.48 mV), inside the 3 mV budget, and at fast_cold the pixel dummies still turn on after their switches (total -0.60 mV).

| Corner | Ramp (mV a clock) | I_DEINT (uA) | C_INT (pF) | Comparator delay (ns) | Offset, nominal (LSB) | I_DEINT error 5 us after release (%) |
|---|---|---|---|---|---|---|
| slow_cold | 4.010 | 2.117 | 26.40 | 47.72 | -0.025 | 0.010 |
| fast_hot_low | 4.911 | 2.123 | 21.62 | 47.17 | -0.057 | 0.083 |
| slow_bcs | 4.899 | 2.117 | 21.60 | 44.92 | -0.033 | 0.013 |
| fast_wcs | 4.020 | 2.123 | 26.41 | 47.49 | -0.070 | 0.056 |
| fast_cold | 4.902 | 2.118 | 21.60 | 39.03 | -0.084 | 0.003 |
| skew_sf | 4.413 | 2.119 | 24.00 | 41.70 | -0.067 | 0.005 |
| skew_fs | 4.412 | 2.118 | 24.00 | 42.84 | -0.061 | 0.003 |

The ramp follows the capacitance corner and the bias block's sink, 4.01 mV a clock with wcs capacitors and 4.90 mV with bcs. The comparator is slowest with slow devices or heat and large capacitors, 47.7 ns at slow_cold and 47.5 ns at fast_wcs, which leaves 2.3 ns of the 50 ns row. Its delay hardly follows the ramp: at fast_hot_low it is 47.2 ns on 4.91 mV a clock. At the locked corners the landed fixed ramp of 4.427 mV gave 46.59, 47.76 and 45.28 ns (tt, slow_cold, fast_hot) and the corner's own ramp 46.62, 47.72 and 44.86 ns (`signoff sim` of the napix_comparator configuration, extracted comparator). The offset bench's LSB is the nominal 4.427 mV, so its figure in LSB is about 10% high with bcs capacitors and 9% low with wcs. The bias block's I_DEINT is within 0.09% of its final value 5 us after release at every crossing, hot ones the slowest, against 0.2%.

The whole macro at the two crossings of low VDDA and best-case passives:

| Crossing | Exposure (clocks) | Focused drop (V) | Codes, 64 and 4 pixels | Ratio | Power (mW) | Linearity (LSB) | Error at 10, 50, 90% (LSB) | Lowest V(OUT), 90% frame (V) | Over-range codes |
|---|---|---|---|---|---|---|---|---|---|
| fast_hot_low | 55 | 0.600 | 8, 96 | 12.0 | 0.28 | 1.13 | 1.13, 0.08, 0.32 | 0.523 | 255, 255 |
| slow_bcs | 55 | 0.600 | 15, 193 | 12.9 | 0.27 | 0.15 | 0.14, -0.08, 0.15 | 0.537 | 255, 255 |

The 90% frame takes OUT down to 0.52 to 0.54 V, so the sink's compliance is not reached and the codes stay within 1.2 LSB of the line. Every frame's line is drawn with the dark frame's sink current, 2.123 uA at fast_hot_low and 2.117 uA at slow_bcs. The sink's current into OUT in each window fell with the frame's slope, to 2.120, 2.109 and 2.099 uA at 10, 50 and 90% at fast_hot_low (the frames' window_ideint figures in the run's logs), which is the drawn sink node's displacement current and no loss of current. The focused code is 96 at fast_hot_low and 193 at slow_bcs, below full scale. Against the previous crossing run (commit 25f7f3b, comparator as a schematic, the 200-clock wake-up), the focus codes are unchanged but for 193 against 192 at slow_bcs, and the error at 10% of full scale at fast_hot_low rose from 0.14 to 1.13 LSB. A step of one code is what a converter delay of more than one clock gives, because the FSM's latency of three clocks leaves one clock for it (Frame controller, Phases). The drawn comparator takes 47.2 ns there, against 35 to 37 ns for its schematic at the locked corners, and the model's converter delay near the 10% point (1 uA) was already 59 ns at fast_hot (Napix behavioural model, Agreement with the transistors).

The pixel bench's lit pixel estimates the focused sum as four times its current: 7.0 uA or 83% of the 8.5 uA full scale at fast_cold and 6.4 uA or 75% at slow_bcs, at a 0.6 V drop. Fast and cold is held in CI by the napix_macro configuration, whose mismatch frames of the whole macro read the focused code there (README, Results).
