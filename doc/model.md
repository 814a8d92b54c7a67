# Napix behavioural model

The model in `model/napix_model.py` turns the 64 photocurrents of a spot into the code that the macro reads. It follows the signal through the pixel, the summing line and the dual-slope converter, and every parameter comes from a short transistor run of one block at the corner being judged. The model bench (`model/bench.py`, bench `model` of `signoff/napix.toml`) makes those runs, fits the model, runs its own two whole-macro frames and compares both the codes and the times at which the comparator fires. The block runs use exposures and photocurrents that no judged frame uses, so the comparison tests the fit instead of repeating it.

## Equations

A pixel lit by a photocurrent I_PH for an exposure of EXP clocks collects the charge q = I_PH EXP T_CLK, including the ten Isolate clocks that the photodiode spends alone before the shutter shares its charge with the storage node. The sense node of an isolated pixel is taken as a capacitance that grows slowly with the drop, C(v) = C0 + C1 v, so its signal s is the root of

    q = C0 s + C1 s^2 / 2

up to the photodiode floor V_FLOOR. The bench photodiode's current fades out as its cathode nears 0 V (tb/photodiode.spice), so no storage node falls below 0 V, and no drop counted from the settled VRST exceeds V_FLOOR = VRST:

    s = min(V_FLOOR, root of q = C0 s + C1 s^2 / 2)

A storage node is also pulled down by its lit neighbours. Each pixel takes a share k of the signal of every pixel beside it or above or below it in the same tile (the layout of one tile is extracted on its own, so no coupling crosses a tile edge). Every storage node also starts a little below the settled VRST, because the photodiodes draw their current from VRST until Isolate begins and the ten Isolate clocks do not quite let it recover. That droop is taken as D times the spot's total photocurrent. Last, each node loses its pedestal V_PED, the rise of a dark storage node between the release of reset and the freeze:

    drop_i = min(V_FLOOR, s_i + k (sum of s_j over the neighbours j of pixel i) + D (sum of I_PH over the spot) - V_PED(place of i))

The pedestal depends on the place of the pixel in the tile, because each place has its own coupling to the reset and shutter lines. The drop is counted from the settled VRST of the DC sweep below.

Each pixel's output current above its reset current, I(drop), is interpolated monotonically (PCHIP) from a DC sweep of the drop from -30 mV to the photodiode floor. The summing line carries

    I_SUM = sum over the 64 pixels of I(drop_i) + I_RST - I_PED

where I_RST is the current of the whole array at reset and I_PED the pedestal sink of the bias block.

The converter integrates I_SUM for 64 clocks and de-integrates with I_DEINT. The comparator output reaches the FSM

    t_CMP / T_CLK = 64 I_SUM / I_DEINT + V_OS / V_LSB + t_D(I_SUM) / T_CLK

clocks after the DEINT edge, where V_OS / V_LSB is the integrator-to-comparator offset in LSB and t_D the converter delay. The delay is interpolated linearly in a table of six line currents and held at its end values outside it. The FSM samples CMP on each clock through two synchroniser stages and subtracts its latency of 3 clocks, so

    code = min(255, max(0, ceil(t_CMP / T_CLK) + 2 - 3))

which reads 0 for a negative input, as the FSM does when CMP is already high at the start of de-integration.

## Parameters and the runs that give them

Every model bench run makes these block runs at its corner, through the sign-off header and netlist, two at a time. Nothing is cached between runs. The judged frames light 64 pixels at 1 nA and 4 pixels at 16 nA at the exposure for a 0.6 V focused drop, and none of the levels or the exposure below repeats them.

| Parameter | Block run | Deck |
|---|---|---|
| I(drop), I_RST, I_PED, I_DEINT, V_FLOOR | DC sweep of the drop on the whole array (four tiles) with the bias block, VCM and the lines held at VCM, from -30 mV to 3.3 V in 5 mV steps and cut at the first drop at or past VRST | model/transfer.sp |
| C0, C1, k, D, V_PED | transient of the array with the bias block and the reset and shutter edges through the level shifters, 70 clocks of exposure. Eight pixels with no lit neighbour at 0.3 to 15 nA in tiles 0 and 1 give C0 and C1. Tile 2, lit at 16 levels from 0.5 to 13 nA, gives k. The reset level of every storage node against the DC sweep's VRST gives D, and the dark tile 3 gives V_PED of each place | model/sense.sp |
| V_OS / V_LSB | the offset bench's own deck (start level against the threshold on a slow ramp) | tb/offset.sp |
| t_D(I_SUM) | six conversions at 0.2, 1, 2.5, 4.5, 6.5 and 8 uA through the converter, the shifters and the comparator, on the bias block's de-integration sink and amplifier tails, with the pedestal sink drawing from the line as in the macro and its current given back to the line by a current-controlled source. Each gives the time from DEINT at the shifter's input to CMP at the FSM's input, less the ramp at the I_DEINT above and the offset | model/converter.sp |
| pixel mismatch | DC of 16 tiles, each on its own reference current with one pixel at a 0.6 V drop, with the kit's MOS mismatch sections and seed 11 | model/mismatch.sp |
| latency | 3 clocks, the FSM's LATENCY | rtl/napix_fsm.sv |
| exposure of the judged frames | the pixel bench at the corner, searched for the clock nearest a 0.6 V focused drop (the search of the focus bench) | tb/pixel.sp |

The converter delay t_D therefore carries everything between the DEINT edge and the FSM input that the ramp does not explain: the comparator's delay on the 4.4 mV a clock ramp, the shifters on both sides, and the charge of the steering switches. It also carries the part of the de-integration charge that the DC current at VCM misses. The bias block's sink removes about 0.7% more charge in de-integration than I_DEINT times the time, because outside De-integrate it flows into OUT and at the DEINT edge SUM takes back the charge of its drawn node, about 0.17 pF, from OUT's level to VCM (design notes, Converter). So t_D falls by about 1.0 clock from 0.2 to 8 uA at tt (66.7 to 18.2 ns in the CI run of commit 8528ad1), and the model's INL takes that slope; it fell by 1.7 clocks (58.0 to -27.0 ns, CI run of commit f8f377c) before the sink's wiring in the bias block was spaced from its neighbours. An ideal 2.125 uA sink in the same deck read a 4.7 uA conversion 0.5 clocks longer, which is why the deck uses the bias block. The bench fails if the searched exposure equals the sense run's 70 clocks. The pixel mismatch is printed and can be applied as a fixed-seed gain on each pixel (`Napix.gains`), but the comparisons use the nominal model, because the transistor frames are nominal.

### Photodiode floor

Up to commit 8528ad1 the sweep stopped at a 0.7 V drop and the sense equation had no floor, so the model gave no code for a pixel past 0.7 V. That left out long exposures (at EXP 400 every pixel above about 2.6 to 2.9 nA), the over-range frames (every pixel at 20 nA) and the focused spot above EXP 64 to 73. The sweep now runs to 3.3 V, which is past VRST at every corner, and the bench cuts it at the first point at or past VRST, where the cathode has reached 0 V. That drop is V_FLOOR, and both the signal and the drop of each pixel stop there. The bench averages I_PED and I_DEINT over the drops up to 0.7 V only, because past about 2 V the array draws more than 1 mA and moves both sinks by a few parts in a million. The bench prints the floor (floor_v) and one pixel's current there (pixel_ua_at_floor).

The model bench run at tt of commit 9ae9a3b (`make model-run`, the model against whole-macro frames with all eight blocks extracted) printed the same judged figures as the model bench of the CI run of commit 8528ad1 to every printed digit. Its floor was 2.723 V, with 21.20 uA in one pixel above reset.

| Row (tt) | CI run of commit 8528ad1, sweep to 0.7 V | Run of commit 9ae9a3b, sweep to the floor |
|---|---|---|
| model_agreement, code ratio error (%) | 0 | 0 |
| model_crossing_agreement, crossing ratio error (%) | 0.0051 | 0.0051 |
| model_inl (LSB) | 0.781 | 0.781 |
| Model crossings, uniform and focused (clocks) | 11.354, 141.156 | 11.354, 141.156 |
| Floor (V), pixel current at the floor (uA) | | 2.723, 21.20 |

One pixel alone passes full scale (4 I_DEINT, 8.48 uA) at a drop of about 1.58 V at tt, so a frame with any pixel between that drop and the floor reads 255, and the exact floor changes no code. A probe of the storage node in the same run's transfer deck, made once outside the bench and not kept, showed that the node follows the forced cathode within 1 mV up to a drop of 1.675 V. Past about 1.78 V, however, the shutter (a PMOS with its gate at 0 V) no longer conducts at the forced cathode voltage, and the DC solution leaves the storage node near 0.02 V, where only leakage and the simulator's node shunts (rshunt) hold it. The sweep's currents past that drop, 19.8 to 21.2 uA, are therefore those of a storage node at the floor. In a frame the shutter would probably stop the storage node near 0.95 V instead, but that was not simulated. Either way such a pixel reads full scale.

## Agreement with the transistors

The model bench runs the uniform spot (64 nA on all 64 pixels) and the focused spot (64 nA on the centre 4) as two whole-macro frames at the searched exposure. It prints two agreement figures:

| Figure | Definition |
|---|---|
| ratio_error_pct | 100 abs(model code ratio / transistor code ratio - 1), focused over uniform, on the integer codes |
| crossing_ratio_error_pct | the same on the continuous crossings: the transistors' DEINT-to-CMP time in clocks, measured in the bench's own two frames, against the model's t_CMP / T_CLK |

The code ratio can read 0% while the model is a fraction of a clock off, and a transistor crossing close to a code edge can move it by a whole code (12.5% of the ratio when the uniform spot reads 8). The crossing ratio shows how close the model comes. The frames also measure the drop of a focused pixel from Isolate into Hold (focused_drop_v), and the exposure search prints the lit pixel's drop in the pixel bench (search_drop_v).

The figures below come from the model bench and, for the linearity bench's errors, the linearity bench in the CI run of commit 8528ad1, with all eight leaf blocks extracted.

| Corner | EXP (clocks) | Focused drop, frame (V) | Model codes (uniform, focused) | Transistor codes | Model crossings (clocks) | Transistor crossings (clocks) | Code ratio error (%) | Crossing ratio error (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 59 | 0.602 | 11, 141 | 11, 141 | 11.354, 141.156 | 11.360, 141.230 | 0 | 0.005 |
| slow_cold | 63 | 0.604 | 15, 196 | 15, 196 | 15.396, 196.861 | 15.347, 196.775 | 0 | 0.28 |
| fast_hot | 55 | 0.600 | 8, 96 | 8, 96 | 8.180, 96.811 | 8.076, 96.860 | 0 | 1.33 |

| Corner | I_DEINT (uA) | I_RST - I_PED (nA) | V_PED mean, spread (mV) | C0 (fF) | C1 (fF/V) | k | D at 64 nA (mV) | V_OS (LSB) | Pixel sigma/mean |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2.120 | 1.98 | -0.28, 1.89 | 77.8 | 1.4 | 0.0025 | 0.38 | -0.053 | 0.0143 |
| slow_cold | 2.117 | 1.29 | -0.92, 1.59 | 83.0 | 1.2 | 0.0023 | 0.25 | -0.028 | 0.0138 |
| fast_hot | 2.125 | 3.98 | 2.16, 2.13 | 72.2 | 2.3 | 0.0026 | 0.39 | -0.097 | 0.0148 |

| Corner | t_D at 0.2 uA | 1 uA | 2.5 uA | 4.5 uA | 6.5 uA | 8 uA (ns) |
|---|---|---|---|---|---|---|
| tt | 66.70 | 62.02 | 52.62 | 40.15 | 27.67 | 18.25 |
| slow_cold | 69.81 | 64.47 | 56.16 | 44.77 | 33.34 | 24.37 |
| fast_hot | 65.40 | 59.61 | 49.27 | 35.17 | 20.99 | 10.37 |

The model's summing-line current of the uniform spot is 334.2 nA at tt and that of the focused spot 4651.5 nA, against 334.2 and 4650.4 nA taken from the transistors' crossings. The model's uniform crossing is 0.006 clocks and its focused one 0.07 clocks earlier than the transistors' at tt.

### Error at 10, 50 and 90% of full scale

The bench prints the model's code less the ideal 64 I_SUM / I_DEINT at 10, 50 and 90% of 4 x 2.125 uA (model_error10_lsb, model_error50_lsb, model_error90_lsb), the points at which the linearity bench measures the transistors. Both benches' figures are signed, and the linearity row takes the largest magnitude of the three. Because both are integer codes against a continuous ideal, each includes where its point falls inside a code.

| Corner | 10% (LSB) | 50% (LSB) | 90% (LSB) | Model INL (LSB) | Model DNL (LSB) | Linearity bench, 10, 50, 90% (LSB) |
|---|---|---|---|---|---|---|
| tt | 0.34 | 0.70 | 0.05 | 0.78 | 0.004 | 1.17, 0.36, -0.31 |
| slow_cold | 0.30 | 0.51 | -0.29 | 0.87 | 0.004 | 0.92, 0.55, 0.75 |
| fast_hot | 0.39 | -0.03 | -0.45 | 0.71 | 0.005 | 0.88, 0.17, 0.23 |

### Earlier calibration

Before commit fc6d691 the sense run used the judged exposure of 55 clocks, isolated pixels at 16 nA and 1 nA and a tile lit evenly at 1 nA, and the converter delay came from one conversion at 0.33 uA. The model then reproduced the judged spots by construction, its code ratio error read 0% at every corner, and its INL was the constant 0.5 - V_OS / V_LSB - t_D / T_CLK. Those runs are kept here because they showed which terms the sense model needs. Each line gives the model's crossings (uniform, focused) and the code ratio error at EXP 55.

| Sense model | Commit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| one pedestal from two dark pixels beside lit ones, C0 and C1 from six lit pixels, some of them neighbours | 7a52c44 | 10.22, 121.04; 0% | 12.81, 148.03; 0% | 7.93, 96.50; 0% |
| pedestal of each place from a dark tile, no coupling (tt only, sense run refitted with the other block runs of the line above, not kept) | | 10.05, 120.98; 0.8% | | |
| as above with the neighbour coupling k from an evenly lit tile | d067b9a | 10.20, 121.02; 0% | 12.77, 148.00; 0.68% | 7.90, 96.50; 0% |
| as above with the reset droop D | adc2526 | 10.34, 121.26; 0% | 12.90, 148.22; 0% | 7.93, 96.56; 0% |

A lit neighbour pulls a dark storage node down by 0.2 to 0.3% of its own signal, so the pedestals come from a tile with no light at all. The neighbour coupling is now fitted to a tile lit at 16 different levels, with each pixel's own signal and its neighbours' taken from the isolated pixels' fit. That gives k = 0.25% a neighbour at tt, against 0.41% from the evenly lit tile, where k also carried whatever else changes when a whole tile is lit. The reset droop D stands for the storage nodes starting below the settled VRST, because the photodiodes draw their current from VRST until Isolate.

## Behavioural view

The behavioural view of the macro (rtl/napix_view.sv, datasheet section Behavioural view) holds these equations at tt for simulation in a system on chip. model/write_view.py refits the model to the block runs of a model bench run at tt, exactly as the records do, and writes the fitted figures into model/napix_view.svh. These figures are the sense node, coupling, droop, floor, pedestals, I_RST - I_PED, I_DEINT, offset and delay table, and the pixel transfer with the slope of the PCHIP interpolant at each point. With those slopes the view's cubic is the model's own interpolant. `make model-view` runs the model bench and the script. The committed file comes from the tt run of commit 9ae9a3b above, and the script also prints the model's code and crossing for each spot of the view's bench, which the bench holds as its expected values.

## CPU

The bench prints the CPU time of its own simulator runs as block_cpu_s and frame_cpu_s. The block runs now include the exposure search and six conversions, and the two whole-macro frames still set the cost. The CPU figures below are those of the CI run of commit 8528ad1, where each bench ran beside others on 8 cores.

| Corner | Block runs (CPU s) | Two frames (CPU s) |
|---|---|---|
| tt | 214 | 199 |
| slow_cold | 226 | 253 |
| fast_hot | 215 | 203 |

The sweep to the floor has 667 points instead of 147, and its analysis took 19.4 s against 4.2 s in the CI run of commit 8528ad1. The tt run of commit 9ae9a3b, which ran its simulator runs one at a time on one core, gave 227 s for the block runs and 217 s for the two frames, against 214 and 199 s in that CI run.

## Records

The records are make targets outside CI. Each first runs the model bench at tt (`make model-run`, about 7 CPU-minutes), refits the model from that run's block outputs in `build/signoff/napix.sim.model/spec/model/tt`, and writes its results under `doc/`. Each file names the run, its corner and the commit of the tree that ran it.

```
make model-linearity model-noise model-spgd model-gaussian
```

| Target | Output | Contents |
|---|---|---|
| model-linearity | doc/model_linearity.csv, .png | INL and DNL of codes 1 to 254 against the summing-line current |
| model-noise | doc/model_noise.csv, .png | metric noise in LSB rms against illumination, for the uniform and the focused spot |
| model-spgd | doc/model_spgd.csv, .png | a stochastic parallel gradient descent loop on an aberrated spot with three and five modes, at 20 and 40 kS/s, five seeds |
| model-gaussian | doc/model_gaussian.csv | one whole-macro frame of a Gaussian spot against the model, code and crossing |

The records below were made by `make model-linearity model-noise model-spgd model-gaussian` on commit 2efef8c, whose model bench run at tt printed the same figures as the CI run of commit 2b427b8 (tile, bias block, integrator and comparator extracted).

### Linearity

The model's converter delay falls with the line current, so its INL is no longer one constant shift. It runs from -0.77 LSB at code 1 to 0.18 LSB at code 254 at tt, and the DNL stays below 0.005 LSB. The shift of -0.77 LSB at the bottom is 0.5 - V_OS / V_LSB - t_D / T_CLK with the delay at the lowest currents. The rise of about 1 LSB across the range is the gain error of the de-integration sink's drawn node (Parameters above). Before that node's wiring was spaced from its neighbours the same record ran from -0.61 to 1.09 LSB (commit 3a2685a). The linearity of the transistors at 10, 50 and 90% of full scale is the linearity bench's row, and the model's error at those points is printed by the model bench (table above).

### Gaussian spot

A Gaussian spot of sigma 1 pixel, centred on the corner of the four centre pixels, puts 64 nA in all on the array, 7.46 nA on each of the four centre pixels and 1.18 nA on each corner of the centre 4 by 4. The model was never fitted to it. The record runs it as one whole-macro frame at the run's searched exposure, with the bench's DEINT and CMP probes, and compares the model (run: the tt run of commit 2efef8c, model; frame: the same header and netlist, tile, bias block, integrator and comparator extracted, other blocks schematic).

| Spot | EXP (clocks) | Transistor code | Transistor crossing (clocks) | Model code | Model crossing (clocks) | Model I_SUM (nA) | Crossing error (%) |
|---|---|---|---|---|---|---|---|
| Gaussian, sigma 1 pixel, 64 nA | 59 | 36 | 36.003 | 35 | 35.983 | 1153.6 | -0.06 |

The transistors' crossing falls 0.003 clocks past a code edge and the model's 0.017 clocks before it, so the codes differ by one while the crossings agree within 0.06%. In the same record on commit 1f9e182, before the comparator was drawn, both read 35.

### Metric noise

This is an estimate from `.noise`, because ngspice has no periodic noise analysis and its devices are silent in transient. The noise decks run with the sparse solver (KLU is taken out of the run's header) on the same header and netlist as the model bench's tt run. Each term is referred to the code, with one LSB equal to I_DEINT T_CLK of charge:

| Term | Source | How it reaches the code |
|---|---|---|
| M4 channel noise | `.noise` of one tile's line current with the storage nodes held at drops of 0 to 0.7 V (model/noise_pixel.sp) | the current density of one pixel, weighted by the 64-clock window, sin^2(pi f T_W) / (pi f)^2, from 1 Hz up |
| Sense-node reset noise | `.noise` of a storage node with reset and shutter on, integrated over all frequencies (model/noise_node.sp) | counted twice (reset release and freeze), times the pixel's dI/dv over the window |
| Integrator | `.noise` of the integrator output in auto-zero with the line load (model/noise_integrator.sp), above 1 / (2 pi) of one conversion, which auto-zero removes | divided by the LSB voltage I_DEINT T_CLK / 24 pF |
| Photon shot noise | analytic, q Q of each pixel's charge, because the bench photodiode is noiseless | as the reset noise |

At tt the reset noise is 275 uV rms a sampling and the converter term 0.028 LSB. The total rises from 0.031 LSB rms for the dimmest spots to 0.27 LSB rms for the focused spot at 16 nA a pixel, where photon shot noise dominates. Every figure stays below the quantisation noise of 0.29 LSB. The comparator's own noise is not in the estimate.

### Focusing loop

A Gaussian beam (1/e^2 radius 0.8 of the pupil) through a circular pupil is imaged by an FFT onto the 8 by 8 pixels, with the optical axis on the corner of the four centre pixels and 64 nA in all. The loop is run twice. In the first case the wavefront carries 0.9 rad of defocus and 0.6 and -0.5 rad of the two astigmatisms (Zernike coefficients, rad rms), and three actuator modes of the same shapes correct it. In the second it carries 0.4 and -0.3 rad of the comas along x and y as well, and five modes correct it. Each iteration measures the model's metric at EXP 55 twice, with the modes perturbed by +-0.1 rad and then by the opposite signs, adds the worst metric noise of the noise record (0.271 LSB rms) to each frame, and moves the modes by 0.02 times the metric difference times the perturbation. The record counts the iterations until the noiseless metric of the corrected spot first reaches 90% of the focused metric, in at most 400 iterations.

Two frames an iteration take 0.1 ms at 20 kS/s and 0.05 ms in fast frames at 40 kS/s. A fast frame keeps the exposure, the window and every conversion phase, so the model reads the same metric and the same noise at both rates, and the loop takes the same iterations in half the time. The record runs each case at both rates and checks that EXP 55 lies within the clamp of each (11 to 100 clocks in fast frames). What the model leaves out is anything that depends on the frame rate itself, such as actuator settling or a light level that changes between frames.

| Modes | Seed | Iterations to 90% | Time at 20 kS/s (ms) | Time at 40 kS/s (ms) |
|---|---|---|---|---|
| 3 | 1 | 41 | 4.10 | 2.05 |
| 3 | 2 | 40 | 4.00 | 2.00 |
| 3 | 3 | 45 | 4.50 | 2.25 |
| 3 | 4 | 53 | 5.30 | 2.65 |
| 3 | 5 | 38 | 3.80 | 1.90 |
| 5 | 1 | 86 | 8.60 | 4.30 |
| 5 | 2 | 89 | 8.90 | 4.45 |
| 5 | 3 | 62 | 6.20 | 3.10 |
| 5 | 4 | 60 | 6.00 | 3.00 |
| 5 | 5 | 57 | 5.70 | 2.85 |

The focused metric of this spot is 103 in both cases. The aberrated start reads 42 with three modes and 47 with five. Five modes take 1.1 to 2.2 times the iterations of three with the same step and gain, which were not retuned for five modes. The figures come from `make model-spgd` on commit 2efef8c, with the model fitted to that commit's model bench run at tt (tile, bias block, integrator and comparator extracted, other blocks schematic) and the noise record of the same run.
