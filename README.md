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

Every figure below comes from the CI run of commit 2b427b8 (`.ci/run` on a clean clone with an empty HOME, 8 cores), whose six sign-offs ended in SIGNOFF PASS. The pixel tile, the bias block, the integrator and the comparator are simulated from their drawn layouts with extracted capacitance in every bench that holds them; the vref divider, the steering switches and the level shifters are transistor schematics, and the logic is the RTL co-simulated in ngspice. signoff's tables call every transistor figure "schematic", but each run's cells.spice holds the four drawn blocks as extracted by Magic. The limits are the specification's; rows marked (own) are the project's own.

| Row | Limit | tt | slow_cold | fast_hot | View | Bench |
|---|---|---|---|---|---|---|
| Focused-to-uniform code ratio | at least 6 (stretch 10) | 12.8 | 13.1 | 12.0 | extracted tile, bias, integrator, comparator | focus |
| Smallest code step of the focus sweep (LSB) | at least 1 | 17 | 26 | 10 | extracted tile, bias, integrator, comparator | focus |
| Exposure for a 0.6 V focused drop (clocks), and the frame's drop (V) (own print) | | 59, 0.602 | 63, 0.604 | 55, 0.600 | extracted tile, bias, integrator, comparator | focus |
| Active power (mW) | at most 2 | 0.30 | | | extracted tile, bias, integrator, comparator | focus |
| Linearity error at 10, 50, 90% (LSB) | at most 4 | 0.92 | 1.27 | 0.76 | extracted tile, bias, integrator, comparator | linearity |
| Wake-up error at 10 us (LSB) | at most 2 | 0 | 0 | 0 | extracted tile, bias, integrator, comparator | wakeup |
| Power-down current, analog (own share of the 5 uA, uA) | at most 3 | 0.0019 | 0.0013 | 0.020 | extracted tile, bias, integrator, comparator | wakeup |
| Power-down current, routed FSM with CLK running (own share of the 5 uA, uA) | at most 2 | 1.10 | | | routed FSM | flow |
| Pixel current sigma/mean at 0.6 V, 30 seeds | at most 0.05 | 0.014 | | | extracted tile, bias | pixel |
| Integrator phase margin with the line load (deg) | at least 55 | 84.9 | 94.4 | 76.1 | extracted integrator, comparator | integrator |
| Start-up settling (us) | at most 10 | 0.23 | 0.57 | 0.15 | extracted bias, integrator, comparator | startup |
| Model against transistors on the code ratio (%) | at most 10 | 0 | 0 | 0 | model and extracted tile, bias, integrator, comparator | model |
| Model against transistors on the crossing ratio (own, %) | at most 2 | 0.12 | 0.54 | 0.92 | model and extracted tile, bias, integrator, comparator | model |
| Model INL over 256 codes, stretch (LSB) | at most 1 | 0.77 | 0.85 | 0.70 | model | model |
| FSM bench failures | 0 | 0 | | | RTL, Icarus | fsm |
| Unknown outputs after reset | 0 | 0 | | | RTL, Icarus | fsm |
| Flow violations (routing, DRC, antenna) | 0 | 0 | | | routed FSM | flow |
| Setup and hold slack, slow and fast, 5% derate (ns) | at least 0 | 9.54 and 0.12 | | | routed FSM | flow |
| Over-range spot, lower of two codes (own) | at least 255 | 255 | 255 | 255 | extracted tile, bias, integrator, comparator | overrange |
| Fast frames: focused-to-uniform code ratio (own) | at least 6 | 12.8 | 13.1 | 12.0 | extracted tile, bias, integrator, comparator | fast |
| Fast frames: focused code after an over-range frame less the focused code alone (own, LSB) | -1 to 1 | 0 | 0 | 0 | extracted tile, bias, integrator, comparator | fast |
| Converter offset, mean less and plus 3 sigma of 30 seeds (own, LSB) | -1 to 1 | -0.123 to 0.015 | | | extracted integrator, comparator | offset |

The focus bench read codes 11, 28 and 141 at tt, 15, 41 and 196 at slow_cold, and 8, 18 and 96 at fast_hot for 64 nA on 64, 16 and 4 pixels, each at the exposure that its corner's pixel bench run put nearest a 0.6 V drop. The model bench read the same uniform and focused codes as its transistor frames at every corner. The fast bench read the same codes in 500-clock frames (40 kS/s) as the focus bench in 1000-clock frames, and 255 and then the same focused code when a focused frame followed an over-range frame. The wake-up bench read 105, 129 and 83 for both conversions at tt, slow_cold and fast_hot. The analog part and the routed FSM together draw at most about 1.1 uA in power-down against the specification's 5 uA. Both stretch goals, a ratio of 10 and a model INL of 1 LSB, are met at every corner.

Five further configurations hold what the locked corners do not, each ended in SIGNOFF PASS in the same CI run.

- The drawn tile alone (`signoff/napix_tile.toml`, kind analog) passed KLayout DRC, LVS (124 devices, 22 ports) and its extracted re-simulation, with a 2 by 2 spot giving 5.19, 4.82 and 5.47 times the summing-line current of the same charge over 16 pixels at tt, slow_cold and fast_hot (own row, at least 4). The project's own script measures the largest distance from N+ Activ to a substrate tie at 1.59 um (LU.b, at most 20 um) and finds no space under the wide-metal rules.
- The drawn bias block alone (`signoff/napix_bias.toml`) passed DRC and LVS (29 devices, 10 ports), and on its extracted netlist, with 47 pF on IREF, the de-integration current was within 0.022, 0.010 and 0.060% of its final value 5 us after power-down release at tt, slow_cold and fast_hot (own row deint_wake, at most 0.2%).
- The drawn integrator alone (`signoff/napix_integrator.toml`) passed DRC and LVS (31 devices, 10 ports), with a phase margin of 85.0, 94.5 and 76.2 degrees on its extracted netlist with the summing-line load (own row, at least 55), 9.28 um from N+ Activ to a substrate tie and no space under the wide-metal rules.
- The drawn comparator alone (`signoff/napix_comparator.toml`) passed DRC and LVS (43 devices, 8 ports), and on its extracted netlist the delay from OUT crossing its trip level on the 4.4 mV a clock de-integration ramp to CMP was 46.6, 47.8 and 45.3 ns at tt, slow_cold and fast_hot (own row, under one 50 ns clock), with 8.14 um from N+ Activ to a substrate tie and no space under the wide-metal rules.
- The whole macro under fixed-seed mismatch (`signoff/napix_macro.toml`, tile, bias block, integrator and comparator extracted) read ratios of 12.7 to 14.0 in three samples at tt, and at fast and cold (ff, 3.6 V, -40 C, where the pixel current is highest) a ratio of 15.1 and a focused code of 212 in both samples, below full scale. Each sample's frames ran at the exposure searched at its corner, 55 clocks for a 0.600 V drop at fast and cold.

Seven planted faults are each caught: the integrator's Miller capacitor drawn at a tenth (integrator phase margin, sign-off configuration), the comparator's storage capacitor drawn and entered at a hundredth (converter offset, which also moves the model's fitted offset from -0.06 to -7.6 LSB and its INL from 0.78 to 7.1 LSB in a `signoff sim` of the model bench at tt on a patched copy, before the bias block and integrator were drawn), the de-integration latency left out of the FSM's count (FSM bench), a summing-line bar one column short in the tile's layout (LVS of the tile), the cascode-bias diode units' gates strapped to the mirror gate instead of their own drain in the bias block's layout (LVS of the bias block), one 6 pF unit of C_INT left off SUM in the integrator's layout (LVS of the integrator), and one finger of the comparator's input pair drawn as a finger of the other side in its layout (LVS of the comparator).

What is not met stands in `signoff/pending`: the frame cost and the CI's CPU and wall time, which stay above their aims (see Simulation time), and 12 density items that the stock flow leaves on the small FSM block even with its metal fill, which only the chip's fill can meet. The datasheet is doc/datasheet.md, the model and its records are described in doc/model.md, and the logic in doc/logic.md.

## Getting started

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its OSDI models, Icarus Verilog, Yosys, KLayout with its Python module, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, Python 3, and the sign-off command `signoff`, which judges every row of the specification. The make targets below install the Python packages of requirements.txt (pytest, numpy, scipy, matplotlib, klayout) themselves. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the list of open rows in `signoff/pending`.

Run the main job, the focus sweep of the whole macro at typical, which prints the three codes, the ratio and the power:

```
make focus
```

Run the tests of the measurement code and then the six sign-offs (the drawn tile, bias block, integrator and comparator, the whole macro under mismatch, and every row at the three corners):

```
make test
```

Other targets run work that is too long for CI or makes the documents: `make crossings` (each block's shortest bench at the corner crossings, doc/crossings.md), `make model-linearity model-noise model-spgd model-gaussian` (the model's records), `make study` (the short block runs of the 16 by 16 array study, doc/array16.md), `make fsm` and `make flow` (the logic's bench and its OpenROAD flow alone), `make view` (the bench of the behavioural view), `make model-view` (the view's parameters from a fresh model bench run), `make plot` (the pictures of the drawn blocks) and `make plots` (the datasheet's focus plot from a sign-off run).

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one subcircuit a file: pixel, tile, array, bias, vref, integrator, comparator, steering, shifters, converter, logic wrapper and top |
| layout/ | the drawing scripts of the tile, the bias block, the integrator and the comparator, the project's own rule measurements and the plot script |
| rtl/ | the frame controller, its co-simulation wrapper and the behavioural view of the macro |
| tb/ | ngspice benches and their runners, the photodiode and host-reference bench models, the measurement module, and the FSM's SystemVerilog benches |
| model/ | the behavioural model, its bench, its block decks, its records and the behavioural view's parameter writer |
| flow/ | the FSM's OpenROAD flow script and its settings |
| crossings/ | the corner-crossing runner, its configuration and its committed table |
| study/ | the decks and runner of the 16 by 16 array study |
| tests/ | tests of the measurement code, their cases, and the planted faults |
| signoff/ | the sign-off configurations, the locked limits and the open rows |
| doc/ | datasheet, design review table, design notes, model, logic, crossing notes, the 16 by 16 study, plots |

## Simulation time

Every whole-macro run caps its step at 5 ns, a tenth of the clock, with reltol 1e-3 (doc/design_notes.md, Simulation). Every whole-macro bench except the wake-up bench runs each spot as a single-frame run from power-up to two clocks after its strobe, side by side, and no more runs at once than the machine has cores.

A frame: in `signoff sim signoff/napix.toml focus --corner tt` of commit 1f9e182 (tile, bias block and integrator extracted), with the bench's three frames side by side and at most two other ngspice runs on the 8 cores, the focused spot's frame, 545 clocks from power-up to its code, took 167 s of ngspice analysis time on one thread, and the uniform and 16-pixel frames 132 and 148 s. The whole bench, with its exposure search and the co-simulated logic, took 8.5 CPU-minutes (user time, as GNU time gave it) and 3.8 minutes of wall time. A frame therefore costs about 2.8 CPU-minutes against the aim of 2. The same run of commit 3a2685a, before the de-integration sink's track was spaced in the bias block, gave 154, 128 and 132 s.

The whole CI: the run of commit 2b427b8 (`.ci/run` on a clean clone with an empty HOME, 8 cores, nothing else running) took 39.1 minutes of wall time and 253 CPU-minutes (user and system time of the whole run, as `time` gave it). The ngspice analysis time of the whole-macro benches, as each bench prints it, was 507 to 607 s for the focus bench's three frames at a corner, 516 to 648 s for the fast bench's three runs, 505 to 515 s for the over-range bench's two frames, 746 to 777 s for the linearity bench's four, 586 to 625 s for the wake-up bench's one run of two conversions, 299 to 362 s for the model bench's two frames beside 233 to 239 s of its block runs, and 344 to 383 s for each mismatch sample's two frames. The last CI run of this design, of commit 950cec4 (which changes only how the drawings are built and the documents), gave the same figures in 33.3 minutes and 217 CPU-minutes. The CI run of commit 1f9e182, before the fast bench and the drawn comparator, took 33.4 minutes and 214 CPU-minutes, and that of commit f8f377c 27.4 minutes and 181 CPU-minutes. The whole CI is therefore above both aims, 30 minutes on 8 cores and 100 CPU-minutes, and on a 2-core machine it would need about 110 to 127 minutes, at or beyond the cut-off of 120. Both shortfalls stand in `signoff/pending`.

