# Napix

Napix is a hard macro for IHP SG13G2 that measures how sharply a laser spot is focused. An 8 by 8 array of CAPIS active pixels turns the received spot into one 8-bit sum-of-squares metric at 20 kS/s, which a free-space optical terminal's model-free wavefront loop maximises. Each pixel freezes its sense-node drop on a global shutter, a square-law PMOS turns the drop into a current, and the 64 currents add on one summing line. A dual-slope converter integrates the sum for 64 clocks and de-integrates it with a fixed current, so the code is 64 I_SUM / I_DEINT. A focused spot therefore reads many times the code of the same light spread over the array.

The analog part runs from VDDA (3.0 to 3.6 V) on sg13_hv devices and cap_cmim. The frame controller is a SystemVerilog FSM on VDDD (1.2 V), co-simulated in ngspice, and drives the analog switches through level shifters.

```
 PD[63:0] (photodiodes)
    |
 +--v--------------------+  SLA  +-------+  SUM  +------------+  OUT  +------------+  CMP
 | array: 2 x 2 tiles of |------>| steer |------>| integrator |------>| comparator |---> shift down --+
 | 4 x 4 CAPIS pixels    |       |       |<--OUT-| C_INT, AZ  |       +------------+                  |
 +--^----------^---------+       | dump  |       +--^---------+                                       v
    | VRST     | RST, SH         +---^---+          | VCM                                       +-------------+
 +--+------+   |                     | I_DEINT      |                                           | FSM (1.2 V) |
 | bias    |---+---------------------+--------------+------- shift up <-------------------------| exposure,   |
 | vref    |        RST, SH, AZ, INT, DEINT, PDA                                                 | conversion, |
 +---------+                                                                                    | power-down  |
                                                                                                +-------------+
```

## Results

Every figure below comes from the CI run of commit 8528ad1 (`.ci/run` on a clean clone with an empty HOME, 8 cores), whose ten sign-offs ended in SIGNOFF PASS; the same commit's run pinned to 2 cores read every figure alike. The behavioural view's row comes from the CI run of commit c46655c, which adds the view and the model's photodiode floor and read every other figure of the table alike (8 cores, ten sign-offs in SIGNOFF PASS). Every leaf block of the analog part, the pixel tile, the bias block, the VCM divider, the steering switches, the integrator, the comparator and both level shifters, is simulated from its drawn layout with extracted capacitance in every bench that holds it, and the logic is the RTL co-simulated in ngspice. signoff's tables call every transistor figure "schematic", but each run's cells.spice holds the eight drawn blocks as extracted by Magic. The View column names the blocks that a bench holds; "all eight extracted" is the whole macro. The limits are the specification's; rows marked (own) are the project's own.

| Row | Limit | tt | slow_cold | fast_hot | View | Bench |
|---|---|---|---|---|---|---|
| Focused-to-uniform code ratio | at least 6 (stretch 10) | 12.8 | 13.1 | 12.0 | all eight extracted | focus |
| Smallest code step of the focus sweep (LSB) | at least 1 | 17 | 26 | 10 | all eight extracted | focus |
| Exposure for a 0.6 V focused drop (clocks), and the frame's drop (V) (own print) | | 59, 0.602 | 63, 0.604 | 55, 0.600 | all eight extracted | focus |
| Active power (mW) | at most 2 | 0.30 | | | all eight extracted | focus |
| Linearity error at 10, 50, 90% (LSB) | at most 4 | 1.17 | 0.92 | 0.88 | all eight extracted | linearity |
| Wake-up error at 10 us (LSB) | at most 2 | 0 | 0 | 0 | all eight extracted | wakeup |
| Power-down current, analog (own share of the 5 uA, uA) | at most 3 | 0.0019 | 0.0013 | 0.020 | all eight extracted | wakeup |
| Power-down current, routed FSM with CLK running (own share of the 5 uA, uA) | at most 2 | 1.10 | | fails: the leakage alone is above the whole macro's 5 uA | routed FSM | flow |
| Pixel current sigma/mean at 0.6 V, 30 seeds | at most 0.05 | 0.014 | | | extracted tile, bias, integrator, divider, up shifter | pixel |
| Integrator phase margin with the line load (deg) | at least 55 | 84.9 | 94.4 | 76.1 | extracted integrator, comparator | integrator |
| Start-up settling (us) | at most 10 | 0.23 | 0.57 | 0.15 | extracted bias, divider, integrator, comparator | startup |
| Model against transistors on the code ratio (%) | at most 10 | 0 | 0 | 0 | model and all eight extracted | model |
| Model against transistors on the crossing ratio (own, %) | at most 2 | 0.005 | 0.28 | 1.33 | model and all eight extracted | model |
| Model INL over 256 codes, stretch (LSB) | at most 1 | 0.78 | 0.87 | 0.71 | model | model |
| FSM bench failures | 0 | 0 | | | RTL, Icarus | fsm |
| Unknown outputs after reset | 0 | 0 | | | RTL, Icarus | fsm |
| Behavioural view bench failures: codes against the model and the transistor codes, unknowns after reset (own) | 0 | 0 | | | behavioural view and RTL, Icarus | view |
| Flow violations (routing, DRC, antenna) | 0 | 0 | | | routed FSM | flow |
| Setup and hold slack, slow and fast, 5% derate (ns) | at least 0 | 9.54 and 0.12 | | | routed FSM | flow |
| Over-range spot, lower of two codes (own) | at least 255 | 255 | 255 | 255 | all eight extracted | overrange |
| Fast frames at EXP 100: focused-to-uniform code ratio, each frame after a fast frame (own) | at least 6 | 12.6 | 12.9 | 13.7 | all eight extracted | fast |
| Fast frames at EXP 100: focused code after an over-range frame less the focused code after a focused frame (own, LSB) | -1 to 1 | 0 | 0 | 0 | all eight extracted | fast |
| Converter offset, mean less and plus 3 sigma of 30 seeds (own, LSB) | -1 to 1 | -0.113 to 0.010 | | | extracted integrator, comparator, steering, divider, shifters | offset |

The focus bench read codes 11, 28 and 141 at tt, 15, 41 and 196 at slow_cold, and 8, 18 and 96 at fast_hot for 64 nA on 64, 16 and 4 pixels, each at the exposure that its corner's pixel bench run put nearest a 0.6 V drop. The linearity bench read 0, 27, 129 and 230 at tt, 0, 27, 131 and 231 at slow_cold and 0, 27, 129 and 229 at fast_hot for its dark frame and the 10, 50 and 90% points. The model bench read the same uniform and focused codes as its transistor frames at every corner. The fast bench ran at EXP 100, where a fast frame's Idle is shortest (42 clocks after an over-range frame), with the four centre pixels at the level that gives a 0.6 V drop there: 139 and 11 at tt, 193 and 15 at slow_cold and 96 and 7 at fast_hot for the focused and uniform frames that each follow a fast frame, and 255 and then the same focused code when a focused frame followed an over-range frame (doc/logic.md, Fast frames in the whole macro). The wake-up bench read 105, 129 and 83 for both conversions at tt, slow_cold and fast_hot. The routed FSM's power-down figure comes from the kit's typical, slow and fast Liberty, none of them fast and hot. At fast_hot the routed FSM's leakage alone exceeds the specification's 5 uA, so the macro fails its power-down limit there (signoff/pending, powerdown_fast_hot). Both stretch goals, a ratio of 10 and a model INL of 1 LSB, are met at every corner.

With the steering switches, the divider and the shifters drawn, the linearity error at tt is 1.17 LSB against 0.92 LSB in the CI run of commit 2b427b8, where those four blocks were schematics, and the model's crossing error at fast_hot 1.33% against 0.92%; the focus and wake-up codes are those of that run.

Nine further configurations hold what the locked corners do not, each ended in SIGNOFF PASS in the same CI run. Each drawn block passed KLayout DRC with zero errors and LVS, and on every drawn block but the bias block the project's own script measures the largest distance from N+ Activ to a substrate tie (LU.b, at most 20 um) and finds no space under the wide-metal rules.

- The drawn tile alone (`signoff/napix_tile.toml`, kind analog): LVS 124 devices, 22 ports; a 2 by 2 spot gives 5.19, 4.82 and 5.47 times the summing-line current of the same charge over 16 pixels at tt, slow_cold and fast_hot (own row, at least 4); 1.59 um to a substrate tie.
- The drawn bias block (`signoff/napix_bias.toml`): LVS 29 devices, 10 ports; on its extracted netlist, with 47 pF on IREF, the de-integration current was within 0.022, 0.010 and 0.060% of its final value 5 us after power-down release (own row deint_wake, at most 0.2%).
- The drawn integrator (`signoff/napix_integrator.toml`): LVS 31 devices, 10 ports; a phase margin of 85.0, 94.5 and 76.2 degrees on its extracted netlist with the summing-line load (own row, at least 55); 9.28 um.
- The drawn comparator (`signoff/napix_comparator.toml`): LVS 43 devices, 8 ports; the delay from OUT crossing its trip level to CMP was 46.6, 47.7 and 44.9 ns on the corner's de-integration ramp, I_DEINT over C_INT, 4.42, 4.01 and 4.91 mV a clock (own row, under one 50 ns clock); 8.14 um.
- The drawn steering block (`signoff/napix_steer.toml`): LVS 54 devices, 10 ports; with OUT at its full-scale level and the bias block's sink, SUM gave up 0.125, 0.111 and 0.139 LSB of charge at the DEINT edge beyond the sink's settled current, on its extracted netlist (own row, within 0.3 LSB); 17.07 um.
- The drawn VCM divider (`signoff/napix_vref.toml`): LVS 7 devices, 5 ports; VCM settled within 1 mV 1.96, 3.10 and 1.12 us after PDA fell (own row, at most 4.85 us). This row repeats the schematic: tens of fF of wiring move the divider's 0.26 us time constant by well under one clock. The divider has no NMOS, and the rule script reads 0 um.
- The drawn up shifter (`signoff/napix_shift_up.toml`): LVS 14 devices, 6 ports; the two INT edges that bound the integration window differ in delay by 0.51, 1.15 and 0.32 ns into the INT lines' load (own row, at most 3 ns); 8.07 um.
- The drawn down shifter (`signoff/napix_shift_down.toml`): LVS 4 devices, 5 ports; CMP's delay from a VDDA edge into the FSM's input was 0.74, 1.58 and 0.50 ns (own row, at most 3.5 ns); 3.88 um.
- The whole macro under fixed-seed mismatch (`signoff/napix_macro.toml`, all eight blocks extracted) read ratios of 12.6 to 13.8 in three samples at tt, and at fast and cold (ff, 3.6 V, -40 C, where the pixel current is highest) ratios of 14.9 and 14.2 and focused codes of 208 and 213, below full scale. Each sample's frames ran at the exposure searched at its corner, 55 clocks for a 0.600 V drop at fast and cold.

Eleven planted faults are each caught: the integrator's Miller capacitor drawn at a tenth (integrator phase margin, sign-off configuration), the comparator's storage capacitor drawn and entered at a hundredth (converter offset, which also moves the model's fitted offset from -0.06 to -7.6 LSB and its INL from 0.78 to 7.1 LSB in a `signoff sim` of the model bench at tt on a patched copy, before the bias block and integrator were drawn), the de-integration latency left out of the FSM's count (FSM bench), and eight slips in the drawings, each caught by LVS of its block: a summing-line bar one column short in the tile, the cascode-bias diode units' gates strapped to the mirror gate instead of their own drain in the bias block, one 6 pF unit of C_INT left off SUM in the integrator, one finger of the comparator's input pair drawn as a finger of the other side, the PMOS half of the steering block's sink switch to SUM driven by the phase of its switch to OUT, a divider unit's foot strapped past its neighbour, the up shifter's latch PMOS gates taken from their own drains, and the down shifter's output PMOS well tied to VDDA instead of VDDD.

What is not met stands in `signoff/pending`: the cost of a frame and the CI's CPU and wall time on 8 and on 2 cores, which stay above their aims (see Simulation time), and 12 density items that the stock flow leaves on the small FSM block even with its metal fill, which only the chip's fill can meet. It also lists the drawn top of the hard macro, with its LEF and its own configuration, which is not built yet. The datasheet is doc/datasheet.md, the model and its records are described in doc/model.md, and the logic in doc/logic.md.

## Getting started

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its OSDI models, Icarus Verilog, Yosys, KLayout with its Python module, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, Python 3, and the sign-off command `signoff`, which judges every row of the specification. The make targets below install the Python packages of requirements.txt (pytest, numpy, scipy, matplotlib, klayout) themselves. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the list of open rows in `signoff/pending`.

Run the main job, the focus sweep of the whole macro at typical, which prints the three codes, the ratio and the power:

```
make focus
```

Run the tests of the measurement code and then the ten sign-offs (the eight drawn blocks, each alone: tile, bias block, integrator, comparator, steering block, VCM divider, up shifter and down shifter; the whole macro under mismatch; and every row at the three corners):

```
make test
```

Other targets run work that is too long for CI or makes the documents: `make crossings` (each block's shortest bench at the corner crossings, doc/crossings.md), `make model-linearity model-noise model-spgd model-gaussian` (the model's records), `make study` (the short block runs of the 16 by 16 array study, doc/array16.md), `make fsm` and `make flow` (the logic's bench and its OpenROAD flow alone), `make view` (the bench of the behavioural view), `make model-view` (the view's parameters from a fresh model bench run), `make plot` (the pictures of the drawn blocks) and `make plots` (the datasheet's focus plot from a sign-off run).

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one subcircuit a file: pixel, tile, array, bias, vref, integrator, comparator, steering, shifters, converter, logic wrapper and top |
| layout/ | the drawing scripts of the eight leaf blocks, their shared module of layers, vias and port labels, the project's own rule measurements and the plot script |
| rtl/ | the frame controller, its co-simulation wrapper and the behavioural view of the macro |
| tb/ | ngspice benches and their runners, the photodiode and host-reference bench models, the measurement module, and the SystemVerilog benches of the FSM and the behavioural view |
| model/ | the behavioural model, its bench, its block decks, its records and the behavioural view's parameter writer |
| flow/ | the FSM's OpenROAD flow script and its settings |
| crossings/ | the corner-crossing runner, its configuration and its committed table |
| study/ | the decks and runner of the 16 by 16 array study |
| tests/ | tests of the measurement code, their cases, and the planted faults |
| signoff/ | the sign-off configurations, the locked limits and the open rows |
| doc/ | datasheet, design review table, design notes, model, logic, crossing notes, the 16 by 16 study, plots |

## Simulation time

Every whole-macro run caps its step at 5 ns, a tenth of the clock, with reltol 1e-3 (doc/design_notes.md, Simulation). Every whole-macro bench except the wake-up bench runs each spot as a run from power-up to two clocks after its strobe, side by side, and no more runs at once than the machine's cores allow the process (its CPU affinity).

### Benches that start early

The product's FSM counts 196 wake-up clocks before READY and its first frame, and the benches ramp the supplies over 1 us and hold RST_N low until 2 us. The focus, over-range, fast and model benches and the mismatch samples of the macro configuration judge frames, not the wake-up, so each co-simulates its own copy of the FSM built from the same RTL with a wake-up count of 40 (the Makefile's EARLY_WAKE_CLOCKS), which the frame runner puts into its copy of the top level; a run from power-up to its first code is then 156 clocks shorter. That copy was adopted after those benches read the same codes with both counts at every corner (doc/design_notes.md, Simulation). The wake-up bench judges the product's wake-up, and the linearity bench read its 90% point 3 codes apart with the short count, so both run the product's count; so do the product's RTL, the FSM bench, the reset test and the flow.

### Cost per clock and per run

The 49 whole-macro runs of the CI run of commit 8528ad1 other than the wake-up bench's (all eight blocks extracted) took 1,066,066 Newton iterations for 24,080 simulated clocks, 44 a clock, and 8,974 s of ngspice analysis time, 0.37 CPU-seconds a clock (8.4 ms an iteration) with eight runs at once. The focus bench's focused run at tt, 385 clocks from power-up to its code, took 17,454 iterations and 177 s in that CI run, and the same deck rerun on the otherwise quiet machine took the same iterations in 126 s and, in a later rerun, 108 s, 0.28 to 0.33 CPU-seconds a clock (6.2 to 7.2 ms an iteration); single-run seconds move this far with the machine's state, which is why the levers were judged by iterations. In that later rerun a copy with the steering block, the divider and both shifters as schematics ran beside it and took 17,532 iterations and 106.3 s against 17,454 and 108.1 s, with code 141 in both, so those four blocks extracted add about 2% to the time of an iteration and no iterations. With the short wake-up count a focus, model or mismatch run from power-up to its code is 248 to 453 clocks and took 88 to 208 s of analysis in that CI run (1.5 to 3.5 CPU-minutes), and an over-range run 481 or 841 clocks; a 1000-clock frame is about 44,000 iterations, 4.6 to 5.5 CPU-minutes on a quiet core and 6.2 in CI; the wake-up bench's run of about 1,760 clocks took 77,196 to 79,133 iterations and 552 to 573 s.

The ngspice analysis time of the whole-macro benches in that CI run, summed over the three corners, was 2,450 s for the linearity bench (four runs a corner), 2,237 s for the fast bench (two runs), 1,678 s for the wake-up bench (one run), 1,230 s for the five mismatch samples of the macro configuration (two runs each), 1,222 s for the over-range bench (two runs), 1,185 s for the focus bench (three runs), and 650 s for the model bench's two frames beside 655 s of its block runs.

### The whole CI

On 8 cores the clean-clone run of commit 8528ad1 (`.ci/run` with an empty HOME, nothing else running) took 35.8 minutes of wall time and 227.7 CPU-minutes (user and system time of the whole run, as GNU time gave it). The same commit's clean-clone run pinned to 2 cores (`taskset -c 0,1`, empty HOME, with single-thread runs of other work on the other cores for part of the time) took 112.2 minutes and 214.5 CPU-minutes and read every figure of the 8-core run. Of its wall time, the eight drawn blocks' configurations took 4 minutes, the mismatch configuration 12, the benches of the main configuration 93 and its planted faults 3. Beside the whole-macro runs, the pixel bench's 30 mismatch samples cost about 23 CPU-minutes, 46 CPU-seconds each, most of it in their two transients of the whole array. The whole CI is therefore above all three aims, 180 CPU-minutes, 30 minutes on 8 cores and 100 minutes on 2 cores, though within the 120 minutes that CI is given on 2 cores, and the shortfall stands in `signoff/pending`. The clean-clone run of commit c46655c on 8 cores, which adds the behavioural view's bench and runs the model's transfer sweep to the photodiode floor (about 15 more CPU-seconds a corner), took 35.9 minutes and 226.7 CPU-minutes; it was not run pinned to 2 cores. The review of the landing before this one measured 40.0 minutes and 255 CPU-minutes on 8 cores, and the CI run of commit 2b427b8 39.1 minutes and 253 CPU-minutes.
