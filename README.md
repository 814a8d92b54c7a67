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

Every figure below comes from the schematic (transistor netlists with estimated wire loads, no layout yet), in the sign-off run `make test` of 2026-12-24 on a clean clone, which simulated every bench at each corner. The wake-up, power-down, linearity, power and pixel rows below come from the later CI run of commit 9b2e6f6 (`.ci/run` on a clean clone with an empty HOME, SIGNOFF OPEN), after IREF was made to take no current in power-down; the other rows did not change from the earlier run. The CI run read 0.34 mW of active power because it counted the 20 uA that the bench's host PMOS mirror draws from VDDA; with the host's draw taken out, as the wake-up bench does, `signoff sim` of the focus bench at tt read 0.284 mW (schematic). The limits are the specification's.

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| Focused-to-uniform code ratio | at least 6 | 13.6 | 12.3 | 13.2 | focus |
| Smallest code step of the focus sweep (LSB) | at least 1 | 20 | 25 | 14 | focus |
| Active power (mW) | at most 2 | 0.28 | | | focus |
| Linearity error at 10, 50, 90% (LSB) | at most 4 | 0.56 | 0.51 | 0.46 | linearity |
| Wake-up error at 10 us (LSB) | at most 2 | 0 | 0 | 0 | wakeup |
| Power-down current (uA) | at most 5 | 0.001 | 0.0008 | 0.020 | wakeup |
| Over-range spot, lower of two codes | at least 255 | 255 | 255 | 255 | overrange |
| Pixel current sigma/mean, 30 seeds | at most 0.05 | 0.016 | | | pixel |
| Integrator phase margin (deg) | at least 55 | 87.3 | 96.4 | 78.3 | integrator |
| Start-up settling (us) | at most 10 | 0.23 | 0.58 | 0.15 | startup |

The focus bench read codes 12, 32 and 163 at tt, 16, 41 and 197 at slow_cold, and 10, 24 and 132 at fast_hot for 64 nA on 64, 16 and 4 pixels. The over-range row is the project's own: 64 pixels at 20 nA must read 255 at EXP 40 and at EXP 400. The model, the logic bench and the flow are not built yet, so their rows stand open in `signoff/pending`, and the sign-off ends in SIGNOFF OPEN at best.

## Getting started

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its OSDI models, Icarus Verilog, Python 3 with pytest, and the sign-off command `signoff`, which judges every row of the specification. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the list of open rows in `signoff/pending`.

Run the main job, the focus sweep of the whole macro at typical, which prints the three codes, the ratio and the power:

```
make focus
```

Run the tests of the measurement code and then the whole sign-off:

```
make test
```

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one subcircuit a file: pixel, tile, array, bias, vref, integrator, comparator, steering, shifters, converter, logic wrapper and top |
| rtl/ | the frame controller and its co-simulation wrapper |
| tb/ | ngspice benches, the photodiode bench model, the linearity bench script and the measurement module |
| tests/ | tests of the measurement module, their cases, and the planted faults |
| signoff/ | the sign-off configuration, the locked limits and the open rows |
| doc/ | design review table and design notes |

## Simulation time

Every whole-macro run caps its step at 5 ns, a tenth of the clock, with reltol 1e-3 (doc/design_notes.md, Simulation). The focus and over-range benches run each spot as a single-frame run from power-up to its first code, side by side. `make focus` took 2 minutes of wall time and 297 CPU-seconds at tt on 8 cores (`signoff sim`, schematic, 2026-12-24), with the codes 12, 32 and 163 and 0.268 mW of the landed three-frame run. A 1000-clock frame costs about 2.5 to 3 CPU-minutes at tt (about 39 Newton iterations a clock), so the frame budget of 2 CPU-minutes is still missed. The CI run of commit 9b2e6f6 (`.ci/run` on a clean clone, 8 cores) took 18.5 minutes of wall time and 107 CPU-minutes (user time of the whole run, as `time` gave it, with one other bench running beside it), against 39 minutes for the previous landing. Its spec check took 1103 s, so it is still above the aim of 100 CPU-minutes.
