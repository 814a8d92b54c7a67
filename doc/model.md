# Napix behavioural model

The model in `model/napix_model.py` turns the 64 photocurrents of a spot into the code that the macro reads. It follows the signal through the pixel, the summing line and the dual-slope converter, and every parameter comes from a short transistor run of one block at the corner being judged. The model bench (`model/bench.py`, bench `model` of `signoff/napix.toml`) makes those runs, fits the model, runs its own two whole-macro frames and compares the codes.

## Equations

A pixel lit by a photocurrent I_PH for an exposure of EXP clocks collects the charge q = I_PH EXP T_CLK, including the ten Isolate clocks that the photodiode spends alone before the shutter shares its charge with the storage node. The sense node of an isolated pixel is taken as a capacitance that grows slowly with the drop, C(v) = C0 + C1 v, so its signal s is the root of

    q = C0 s + C1 s^2 / 2

A storage node is also pulled down by its lit neighbours. Each pixel takes a share k of the signal of every pixel beside it or above or below it in the same tile (the layout of one tile is extracted on its own, so no coupling crosses a tile edge). Every storage node also starts a little below the settled VRST, because the photodiodes draw their current from VRST until Isolate begins and the ten Isolate clocks do not quite let it recover. That droop is taken as D times the spot's total photocurrent. Last, each node loses its pedestal V_PED, the rise of a dark storage node between the release of reset and the freeze:

    drop_i = s_i + k (sum of s_j over the neighbours j of pixel i) + D (sum of I_PH over the spot) - V_PED(place of i)

The pedestal depends on the place of the pixel in the tile, because each place has its own coupling to the reset and shutter lines. The drop is counted from the settled VRST of the DC sweep below.

Each pixel's output current above its reset current, I(drop), is interpolated monotonically (PCHIP) from a DC sweep of the drop from -30 mV to 0.7 V. The summing line carries

    I_SUM = sum over the 64 pixels of I(drop_i) + I_RST - I_PED

where I_RST is the current of the whole array at reset and I_PED the pedestal sink of the bias block.

The converter integrates I_SUM for 64 clocks and de-integrates with I_DEINT. The comparator output reaches the FSM

    t_CMP / T_CLK = 64 I_SUM / I_DEINT + V_OS / V_LSB + t_D / T_CLK

clocks after the DEINT edge, where V_OS / V_LSB is the integrator-to-comparator offset in LSB and t_D the converter delay. The FSM samples CMP on each clock through two synchroniser stages and subtracts its latency of 3 clocks, so

    code = min(255, max(0, ceil(t_CMP / T_CLK) + 2 - 3))

which reads 0 for a negative input, as the FSM does when CMP is already high at the start of de-integration.

## Parameters and the runs that give them

Every model bench run makes these block runs at its corner, through the sign-off header and netlist, two at a time. Nothing is cached between runs.

| Parameter | Block run | Deck |
|---|---|---|
| I(drop), I_RST, I_PED, I_DEINT | DC sweep of the drop on the whole array (four tiles) with the bias block, VCM and the lines held at VCM | model/transfer.sp |
| C0, C1, k, D, V_PED | transient of the array with the bias block and the reset and shutter edges through the level shifters, 55 clocks of exposure: eight pixels with no lit neighbour at 0.25 to 16 nA in tiles 0 and 1 give C0 and C1, tile 2 lit at 1 nA gives k, the reset level of every storage node against the DC sweep's VRST gives D, and the dark tile 3 gives V_PED of each place | model/sense.sp |
| V_OS / V_LSB | the offset bench's own deck (start level against the threshold on a slow ramp) | tb/offset.sp |
| t_D | one conversion of 0.33 uA at 2.125 uA through the converter, the shifters and the comparator; the time from the DEINT edge to CMP less the ramp and the offset | model/converter.sp |
| pixel mismatch | DC of 16 tiles, each on its own reference current with one pixel at a 0.6 V drop, with the kit's MOS mismatch sections and seed 11 | model/mismatch.sp |
| latency | 3 clocks, the FSM's LATENCY | rtl/napix_fsm.sv |

The converter delay t_D therefore carries everything between the DEINT edge and the FSM input that the ramp does not explain: the comparator's delay on the 4.4 mV a clock ramp, the shifters on both sides, and the charge of the steering switches. The pixel mismatch is printed and can be applied as a fixed-seed gain on each pixel (`Napix.gains`), but the ratio comparison uses the nominal model, because the transistor frames are nominal.

## Agreement with the transistors

The model bench prints model.ratio_error_pct, 100 |model ratio / transistor ratio - 1|, for 64 nA on all 64 pixels against 64 nA on the centre 4 at EXP 55. Both ratios come from the same run. The figures below come from `signoff sim signoff/napix.toml model --corner CORNER` at commit adc2526 (tt through `make model-run` at 2ca6143, which changed only this document), with the extracted tile and the other blocks as schematics. The model crossing is t_CMP / T_CLK, whose integer part is the code.

| Corner | Model codes (uniform, focused) | Transistor codes | Model crossing (clocks) | Ratio error (%) | Model INL (LSB) |
|---|---|---|---|---|---|
| tt | 10, 121 | 10, 121 | 10.34, 121.26 | 0 | 0.78 |
| slow_cold | 12, 148 | 12, 148 | 12.90, 148.22 | 0 | 0.86 |
| fast_hot | 7, 96 | 7, 96 | 7.93, 96.56 | 0 | 0.66 |

| Corner | I_DEINT (uA) | I_RST - I_PED (nA) | V_PED mean, spread (mV) | C0 (fF) | C1 (fF/V) | k | D at 64 nA (mV) | V_OS (LSB) | t_D (ns) | Pixel sigma/mean |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.120 | 1.97 | 0.30, 1.90 | 77.7 | 2.1 | 0.0041 | 0.39 | -0.055 | 66.6 | 0.0143 |
| slow_cold | 2.117 | 1.29 | -0.50, 1.59 | 82.9 | 1.7 | 0.0037 | 0.28 | -0.023 | 69.2 | 0.0138 |
| fast_hot | 2.125 | 3.97 | 2.88, 2.13 | 72.0 | 2.9 | 0.0033 | 0.13 | -0.103 | 63.3 | 0.0148 |

Equal codes do not show how close the model comes, so the two frames were also run once at tt and at fast_hot with 0 V probes between the array and the converter (scratch decks built from the frame deck and the linearity bench's probes, not kept), on the extracted tile. The table gives the summing-line current in the window and the time from the DEINT edge to CMP, against the model of the runs above.

| Corner, spot | I_SUM, transistors (nA) | I_SUM, model (nA) | DEINT to CMP, transistors (clocks) | Model crossing (clocks) |
|---|---|---|---|---|
| tt, 64 pixels at 1 nA | 301.2 | 300.1 | 10.35 | 10.34 |
| tt, 4 pixels at 16 nA | 3985.7 | 3974.5 | 121.45 | 121.26 |
| fast_hot, 64 pixels at 1 nA | 226.0 | 224.7 | 7.96 | 7.93 |
| fast_hot, 4 pixels at 16 nA | 3179.6 | 3166.9 | 96.76 | 96.56 |

The model's summing-line current is 0.3 to 0.6% low, so its crossings are 0.01 to 0.2 clocks early. Note that the transistors' own crossings can sit close to code edges (7.96 at fast_hot, where one code moves the ratio by 12.5%), so the row holds at a corner only while the model and the transistors fall on the same side of such an edge.

### Attempts

The row was met from the first attempt, but the probed frames showed the model's summing-line current up to 1.8% low, so the sense run was refined three times. Each line gives the model's crossings (uniform, focused) and the ratio error.

| Sense model | Commit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| one pedestal from two dark pixels beside lit ones, C0 and C1 from six lit pixels, some of them neighbours | 7a52c44 | 10.22, 121.04; 0% | 12.81, 148.03; 0% | 7.93, 96.50; 0% |
| pedestal of each place from a dark tile, no coupling (tt only, sense run refitted with the other block runs of the line above, not kept) | | 10.05, 120.98; 0.8% | | |
| as above with the neighbour coupling k from an evenly lit tile | d067b9a | 10.20, 121.02; 0% | 12.77, 148.00; 0.68% | 7.90, 96.50; 0% |
| as above with the reset droop D | adc2526 | 10.34, 121.26; 0% | 12.90, 148.22; 0% | 7.93, 96.56; 0% |

The first sense run took its pedestal from dark pixels that sat beside lit ones, and a lit neighbour pulls a dark storage node down by 0.2 to 0.3% of its own signal (1.2 to 1.6 mV beside a 0.6 V drop, tt). That crosstalk happened to stand in for the coupling between the evenly lit pixels of the uniform spot. The fit to the evenly lit tile gives a larger k, 0.33 to 0.41% a neighbour, so k also carries whatever else changes when a whole tile is lit. The probed frame at tt then showed every storage node of the uniform spot starting 0.40 mV below the settled VRST (2.72267 V at the release of reset against 2.72307 V in DC), which the reset droop D now carries.

The model's INL is the converter's constant shift: with no nonlinear term in the converter, every code's centre sits 0.5 - V_OS / V_LSB - t_D / T_CLK LSB from the line through zero and full scale, and the DNL is zero.

## CPU

The bench prints the CPU time of its own simulator runs as block_cpu_s and frame_cpu_s. The block runs take under a minute, so the two whole-macro frames set the cost. A `signoff sim` of the bench takes 3.4 to 3.6 minutes of wall time on two cores (runs of commit adc2526).

| Corner | Block runs (CPU s) | Two frames (CPU s) |
|---|---|---|
| tt | 52 | 293 |
| slow_cold | 42 | 306 |
| fast_hot | 45 | 322 |

## Records

The records are make targets outside CI. Each first runs the model bench at tt (`make model-run`, about 7 CPU-minutes), refits the model from that run's block outputs in `build/signoff/napix.sim.model/spec/model/tt`, and writes a CSV and a PNG under `doc/`. Each file names the run, its corner and the commit of the tree that ran it.

```
make model-linearity model-noise model-spgd
```

| Target | Output | Contents |
|---|---|---|
| model-linearity | doc/model_linearity.csv, .png | INL and DNL of codes 1 to 254 against the summing-line current |
| model-noise | doc/model_noise.csv, .png | metric noise in LSB rms against illumination, for the uniform and the focused spot |
| model-spgd | doc/model_spgd.csv, .png | a stochastic parallel gradient descent loop on a defocused and astigmatic spot, five seeds |

### Linearity

The model's converter is linear, so its DNL is zero and its INL is the same for every code: -0.78 LSB at tt, the shift of 0.5 - V_OS / V_LSB - t_D / T_CLK described above. The linearity of the transistors at 10, 50 and 90% of full scale is the linearity bench's row, not this record's.

### Metric noise

This is an estimate from `.noise`, because ngspice has no periodic noise analysis and its devices are silent in transient. The noise decks run with the sparse solver (KLU is taken out of the run's header) on the same header and netlist as the model bench's tt run. Each term is referred to the code, with one LSB equal to I_DEINT T_CLK of charge:

| Term | Source | How it reaches the code |
|---|---|---|
| M4 channel noise | `.noise` of one tile's line current with the storage nodes held at drops of 0 to 0.7 V (model/noise_pixel.sp) | the current density of one pixel, weighted by the 64-clock window, sin^2(pi f T_W) / (pi f)^2, from 1 Hz up |
| Sense-node reset noise | `.noise` of a storage node with reset and shutter on, integrated over all frequencies (model/noise_node.sp) | counted twice (reset release and freeze), times the pixel's dI/dv over the window |
| Integrator | `.noise` of the integrator output in auto-zero with the line load (model/noise_integrator.sp), above 1 / (2 pi) of one conversion, which auto-zero removes | divided by the LSB voltage I_DEINT T_CLK / 24 pF |
| Photon shot noise | analytic, q Q of each pixel's charge, because the bench photodiode is noiseless | as the reset noise |

At tt the reset noise is 275 uV rms a sampling and the converter term 0.029 LSB. The total rises from 0.031 LSB rms for the dimmest spots to 0.27 LSB rms for the focused spot at 16 nA a pixel, where photon shot noise dominates. Every figure stays below the quantisation noise of 0.29 LSB. The comparator's own noise is not in the estimate.

### Focusing loop

A Gaussian beam (1/e^2 radius 0.8 of the pupil) through a circular pupil is imaged by an FFT onto the 8 by 8 pixels, with the optical axis on the corner of the four centre pixels and 64 nA in all. The wavefront carries 0.9 rad of defocus and 0.6 and -0.5 rad of the two astigmatisms (Zernike coefficients), and three actuator modes of the same shapes correct it. Each iteration measures the model's metric twice, with the modes perturbed by +-0.1 rad and then by the opposite signs, adds the worst metric noise of the noise record, and moves the modes by 0.02 times the metric difference times the perturbation. Two frames an iteration take 0.1 ms at 20 kS/s.

| Seed | Iterations to 90% of the focused metric | Time at 20 kS/s (ms) |
|---|---|---|
| 1 | 39 | 3.9 |
| 2 | 40 | 4.0 |
| 3 | 45 | 4.5 |
| 4 | 53 | 5.3 |
| 5 | 38 | 3.8 |

The focused metric of this spot is 103 and the aberrated start reads 42.
