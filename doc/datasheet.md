# Napix datasheet

Napix is a hard macro for IHP SG13G2 that reports how sharply a light spot is focused on an 8 by 8 array of pixels. Once every 50 us it returns one 8-bit code, the sum over all 64 pixels of a current that grows with the square of each pixel's signal. A spot concentrated on a few pixels therefore reads many times the code of the same light spread over the array, and a wavefront loop can maximise the code without a model of the optics.

Each pixel is a CAPIS active pixel. A reset PMOS writes a reference level VRST onto a storage capacitor, a PMOS global-shutter switch connects the photodiode during the exposure and then freezes the sense-node drop, and a square-law PMOS pair turns the frozen drop into an output current. The 64 output currents add on one summing line (SLA). A dual-slope converter integrates the summed current I_SUM for 64 clocks and de-integrates it with the fixed current I_DEINT, counting clocks until its comparator trips. A SystemVerilog FSM on the 1.2 V supply sequences the exposure, the conversion and power-down, and drives the 3.3 V switches through level shifters.

```
 PD0..PD63 (your photodiodes)
    |
 +--v--------------------+  SLA  +-------+  SUM  +------------+  OUT  +------------+
 | array: 2 x 2 tiles of |------>| steer |------>| integrator |------>| comparator |-- shift down --+
 | 4 x 4 CAPIS pixels    |       | dump  |<--OUT-| C_INT, AZ  |       +------------+                |
 +--^----------^---------+       +---^---+       +--^---------+                                     v
    | VRST     | RST, SH             | I_DEINT      | VCM                                   +-------------+
 +--+------+   |                     |              |                                       | FSM (VDDD)  |--> CODE[7:0]
 | bias,   |---+---------------------+--------------+------------- shift up <--------------| exposure,   |--> VALID
 | VCM     |        RST, SH, AZ, INT, DEINT, power-down                                     | conversion, |--> READY
 +--^------+                                                                                | power-down  |
    IREF (10 uA from your reference)                                                        +------^------+
                                                                                                   |
                                                                                 CLK, RST_N, PDN, EXP[8:0]
```

The analog part runs from VDDA on the kit's sg13_hv devices, cap_cmim capacitors and rhigh resistors. The array is four copies of a drawn 4 by 4 tile with a 10 um pixel pitch (below). The photodiodes are not part of the macro.

![Drawn 4 by 4 pixel tile](tile.png)

The tile plot is made by `make plot` from the klayout.db script that draws the tile.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | Analog supply: pixels, bias, converter and the high side of the level shifters |
| VDDD | supply | 1.08 to 1.32 V | FSM and the low side of the level shifters |
| VSS | supply | ground | The one ground of both supplies and of the photodiode anodes |
| IREF | input | VDDA | 10 uA reference, sunk by the macro while awake; open in power-down |
| PD0 to PD63 | inout | VDDA | Photodiode cathodes, one a pixel |
| CLK | input | VDDD | 20 MHz clock; every register uses its rising edge |
| RST_N | input | VDDD | FSM reset, active low, asynchronous |
| PDN | input | VDDD | Power-down request, active high, synchronised by two flip-flops |
| EXP0 to EXP8 | input | VDDD | Exposure EXP[8:0] in clocks, sampled at the start of each frame |
| CODE0 to CODE7 | output | VDDD | Sharpness code CODE[7:0] of the last completed frame |
| VALID | output | VDDD | One-clock strobe on the clock that updates CODE |
| READY | output | VDDD | High while frames run; low in power-down and during wake-up |

The digital inputs are CMOS inputs on VDDD, which the benches take at VDDD/2. The outputs are registered, and the benches model their drive as a small cell's, about 1 kOhm. The code is a sum over all pixels, so it does not matter which PD pin carries which photodiode. The benches place PDn at row n div 8 and column n mod 8 and light PD27, PD28, PD35 and PD36 for the focused spot.

## Operating conditions

| Quantity | Min | Typical | Max | Unit |
|---|---|---|---|---|
| VDDA | 3.0 | 3.3 | 3.6 | V |
| VDDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 105 | C |
| CLK frequency | | 20 | | MHz |
| IREF, sunk by the macro | | 10 | | uA |
| Photocurrent per pixel | 0.2 | | 20 | nA |
| Photodiode capacitance | | 15 | | fF |
| EXP | 11 | | 400 | clocks |

VDDA and VDDD are independent. The sign-off corners are tt (tt devices, VDDA 3.3 V, VDDD 1.2 V, 27 C), slow_cold (ss, 3.0 V, 1.08 V, -40 C, worst-case passives) and fast_hot (ff, 3.6 V, 1.32 V, 105 C, best-case passives). VDDA at 3.6 V with VDDD at 1.08 V was run at the crossings outside the corners (doc/crossings.md), where the level shifters still toggled down to a VDDD of 0.90 V. Only the 20 MHz clock has been simulated. The frame rate, the exposure and the integration window all scale with the clock period.

## Frame and timing

A frame is exactly 1000 clocks (50 us, 20 kS/s). The first frame starts on the clock edge that raises READY, and each later frame starts 1000 clocks after the one before. The phases are:

| Phase | Clocks | What happens |
|---|---|---|
| Reset | 30 | Photodiodes and storage nodes are reset to VRST. The integrator is in auto-zero. |
| Isolate | 10 | The shutter switches turn off and the exposure starts on the photodiodes alone, while the storage nodes settle on VRST. Reset is released on the last clock. |
| Exposure | EXP - 10 | The shutter switches connect each photodiode to its storage node. |
| Hold | 4 | The shutter switches turn off and the drops are frozen until Idle. |
| Open | 1 | Auto-zero ends. |
| Integrate | 64 | The summing line is steered onto the integrator. |
| De-integrate | CODE + 3, at most 259 | I_DEINT is steered onto the integrator and the FSM counts clocks until the comparator trips. |
| Idle | rest of the 1000 | Pixels in reset, integrator in auto-zero. |

The exposure lasts exactly EXP clocks, from the start of Isolate to the end of Exposure (0.55 to 20 us). The FSM samples EXP[8:0] on the clock edge that starts a frame and clamps it to 11 to 400 clocks. Change EXP in the clocks after VALID, so that the new value applies to the next frame and is never sampled while it changes.

VALID rises EXP + CODE + 102 clocks after the frame starts, for codes 1 to 254. A negative or dark input reads 0, and VALID then rises EXP + 100 to EXP + 102 clocks after the start. An input at or above full scale reads 255 by EXP + 358 clocks, at most 758 clocks at EXP 400. CODE changes on the same edge as VALID rises and holds until the next VALID, so a register on CLK that takes CODE while it sees VALID high gets a settled code. You can also read CODE at any time before the next frame's VALID.

### The code

The code is

CODE = 64 I_SUM / I_DEINT

where I_DEINT is 2.125 uA (8.5 mirror units of a quarter of IREF, 2.12 uA measured at tt in the linearity bench). Full scale is therefore 4 I_DEINT = 8.5 uA of summed pixel current, and one code is 33.2 nA of I_SUM. The FSM subtracts the comparator's synchroniser latency and nominal delay (3 clocks) from the count and clamps the result to 0 to 255. I_SUM is the sum over the pixels of f(v), the square-law output current at the frozen drop v, less the current at zero drop. The drop of a pixel is its photocurrent times the exposure over the sense-node capacitance, about 78 fF in all with the 15 fF photodiode, the 50 fF storage capacitor and the switches (linearity bench, tt, extracted tile). 16 nA for EXP 55 (2.75 us) gives a drop of about 0.57 V at tt, at which one pixel carries 0.99 uA (pixel bench, tt, extracted tile).

I_DEINT is a copy of IREF, so the code scales inversely with the reference current, and the tolerance of your reference becomes the gain error of the code. The ratio of the codes of two spots does not depend on it.

Choose EXP so that the focused spot stays below full scale at the brightest light you expect. With 64 nA on four pixels at EXP 55 the code is 121 at tt (focus bench, extracted tile). An over-range spot reads 255, never a wrapped value.

![Code against spot size at constant flux](focus_codes.png)

The plot shows the focus bench's codes for 64 nA of total photocurrent on 64, 16 and 4 pixels at EXP 55, for each corner that has a run (signoff sim, focus, tt, 2026-12-24, extracted tile). `make plots` redraws it from a sign-off run's focus bench folder, `build/signoff/napix/spec/focus` by default or the folder given as `FOCUS_RESULTS`.

## Model records

The following curves come from the Python model, whose square-law coefficients, pixel mismatch and comparator offset are fitted from block runs at each corner.

The code transfer over all 256 codes, with its integral nonlinearity, is made by `make model-linearity` from the model's linearity record.

![Model code transfer and INL](model_linearity.png)

The metric noise against illumination is made by `make model-noise` from the model's noise record. It is an estimate from ngspice .noise analyses of the blocks, because ngspice has no periodic noise analysis and its devices are silent in a transient.

![Model metric noise against illumination](model_noise.png)

A stochastic parallel gradient descent loop that corrects a synthetic defocused spot with the model in the loop is made by `make model-spgd` from the model's gradient-descent record.

![Model gradient-descent record](model_spgd.png)

## Power-down and wake-up

Raise PDN to power the macro down. Within three clocks the FSM abandons any frame in progress without a VALID, lowers READY and powers down the analog part. Every bias branch is cut, the IREF input is opened and the mirror gates inside are clamped, the VCM divider is cut, the shutter switches are turned off and VRST is pulled to VDDA so that no output transistor conducts. The FSM then holds every register, so CLK may be stopped after those clocks.

Lower PDN to wake the macro. CLK must run. After the two synchroniser clocks the FSM waits 200 clocks with READY low while the bias, VCM and the amplifiers settle and your reference brings IREF back down, and then starts the first frame as READY rises, about 10.1 us after PDN falls. The first code is within 2 LSB of a settled one (wake-up row below).

RST_N resets the FSM at once and holds the power-down line low, so the analog part is biased while RST_N is low. Release RST_N away from a rising CLK edge, because it has no synchroniser. After RST_N is released the FSM goes through the same 200-clock wake-up before its first frame. The benches ramp both supplies from zero over 1 us with RST_N low and release it at 2 us.

The macro draws 0.30 mW from VDDA and VDDD at tt while converting (focus bench, run A below, extracted tile), not counting what your reference draws from VDDA to make IREF. In power-down it draws 0.02 uA or less from VDDA and VDDD together, with the current into IREF counted, at the three corners (wake-up bench, run G below, earlier design, schematic). The co-simulated FSM draws no supply current in these runs, so its VDDD current, including the clock tree with CLK running in power-down, is not in these figures.

## What you must provide

**Reference.** Source 10 uA into IREF from a current source that cannot rise above VDDA, such as a PMOS mirror on VDDA. The benches use two 10/10 um sg13_hv PMOS devices in a mirror (tb/reference.spice). In power-down the pin takes only leakage, so your source rests at its compliance, which must not exceed VDDA. A source from a higher supply would pull the pin above VDDA. On release your source must bring the pin and its wiring back down to the mirror's gate voltage. The wake-up bench has 47 pF on IREF, and with that load a run of the bias block alone had the de-integration current within 0.06% of its final value 5 us after release at the three corners (schematic, earlier design). A resistor to VDDA is not a suitable reference, because its current depends on the pin voltage.

**Clock.** Feed CLK from a source with a real output impedance and finite edges. The benches use a 20 MHz sine of full VDDD swing through 1 kOhm into 50 fF, as from a crystal oscillator. The other digital inputs are driven through 1 kOhm.

**Supplies.** VDDA and VDDD within the operating conditions, and one common VSS.

**Photodiodes.** One photodiode a pixel, its cathode on PDn and its anode on VSS, with about 15 fF of junction capacitance and 200 pA to 20 nA of photocurrent. The benches model each one as a 15 fF capacitor, a photocurrent source that fades as its node nears 0 V, and a dark current of 1 fA at 27 C that doubles every 8 C. The macro resets each cathode to VRST in every frame, 0.4 to 0.7 V below VDDA over the corners (2.72 V at tt).

## Results

Every locked row of the specification and every own row of the sign-off configurations is listed below. Each figure is tagged with the run it comes from, and the runs are listed under the table with their view. An empty cell is a corner at which the row is not held. A cell that reads "not run" has no run yet.

| Row | Limit | tt | slow_cold | fast_hot | fast_cold | Bench or check |
|---|---|---|---|---|---|---|
| ratio: focused-to-uniform code ratio, 64 nA on 4 against 64 pixels | at least 6 | 12.1 (A) | 12.3 (G) | 13.2 (G) | | focus |
| ratio_stretch: the same ratio, stretch | at least 10 | 12.1 (A) | 12.3 (G) | 13.2 (G) | | focus |
| function_tt: smallest code step of the focus sweep (LSB) | at least 1 | 14 (A) | | | | focus |
| function: smallest code step of the focus sweep (LSB) | at least 1 | 14 (A) | 25 (G) | 14 (G) | | focus |
| linearity: error at 10, 50 and 90% of full scale (LSB) | at most 4 | 1.14 (E) | 0.51 (G) | 0.46 (G) | | linearity |
| integrator_pm: integrator phase margin (deg) | at least 55 | 87.3 (G) | 96.4 (G) | 78.3 (G) | | integrator |
| pixel_mismatch: pixel current sigma/mean at 0.6 V, 30 samples | at most 0.05 | 0.0208 (B) | not run | not run | | pixel |
| wakeup: first code after 10 us against a settled one (LSB) | at most 2 | 0 (G) | 0 (G) | 0 (G) | | wakeup |
| active_power: power over one frame (mW) | at most 2 | 0.304 (A) | | | | focus |
| powerdown_current: current in power-down (uA) | at most 5 | 0.001 (G) | 0.0008 (G) | 0.020 (G) | | wakeup |
| startup: bias settling after a supply ramp (us) | at most 10 | 0.23 (G) | 0.58 (G) | 0.15 (G) | | startup |
| model_agreement: model against transistors on the ratio (%) | at most 10 | not run | not run | not run | | model |
| model_inl: model INL over 256 codes (LSB), stretch | at most 1 | not run | not run | not run | | model |
| fsm_bench: failed checks of the FSM bench | at most 0 | not run | | | | fsm |
| fsm_reset: unknown outputs after reset | at most 0 | not run | | | | fsm |
| flow_violations: routing, DRC and antenna violations of the FSM | at most 0 | not run | | | | flow |
| flow_setup_slack: worst setup slack, slow and fast, 5% derate (ns) | at least 0 | not run | | | | flow |
| flow_hold_slack: worst hold slack, slow and fast, 5% derate (ns) | at least 0 | not run | | | | flow |
| overrange: lower code of 64 pixels at 20 nA, EXP 40 and 400 | at least 255 | 255 (G) | 255 (G) | 255 (G) | | overrange |
| converter_offset: comparator threshold less start level, mean and 3 sigma of 30 samples (LSB) | -1 to 1 | -0.091 to -0.023 (C) | not run | not run | | offset |
| macro_ratio: focused-to-uniform ratio, every mismatch sample | at least 6 | 12.82 (D) | | | | macro |
| macro_function: focused less uniform code, every mismatch sample (LSB) | at least 1 | 130 (D) | | | | macro |
| fast_cold_ratio: focused-to-uniform ratio, every mismatch sample | at least 6 | | | | not run | macro |
| fast_cold_function: focused less uniform code, every mismatch sample (LSB) | at least 1 | | | | not run | macro |
| fast_cold_focused_code: code of the focused spot | at most 254 | | | | not run | macro |
| tile_ratio: summing-line current of a 2 by 2 spot against 16 pixels | at least 4 | 5.13 (F) | 4.78 (F) | 5.47 (F) | | tile |
| latchup_distance: N+ Activ outside NWell to a substrate tie (um) | at most 20 | 1.59 (F) | 1.59 (F) | 1.59 (F) | | rules |
| wide_spacing: spaces beside wide metal under the least space | at most 0 | 0 (F) | 0 (F) | 0 (F) | | rules |
| Tile DRC violations (KLayout) | at most 0 | 0 (F) | | | | drc |
| Tile LVS | match | 124 devices, 22 ports match (F) | | | | lvs |

The fast_cold column is ff devices, VDDA 3.6 V, VDDD 1.32 V, -40 C and best-case passives, where the pixel current and so the focused code are highest. A mismatch row gives its worst sample. macro_ratio ranged from 12.82 to 12.91 and macro_function from 130 to 131 over the three samples. The converter_offset cell gives the mean less and plus 3 sigma (mean -0.057 LSB).

| Run | What was run | View |
|---|---|---|
| A | signoff sim, focus, tt, 2026-12-24: codes 10, 24 and 121 for 64 nA on 64, 16 and 4 pixels at EXP 55 | extracted tile (capacitance), other blocks schematic |
| B | signoff sim, pixel, tt, 30 fixed-seed mismatch samples, 2026-12-24: mean 0.989 uA | extracted tile, bias and integrator schematic |
| C | signoff sim, offset, tt, 30 fixed-seed mismatch samples, 2026-12-24 | schematic (the bench holds no tile) |
| D | signoff sim of the whole-macro mismatch configuration, macro, tt, 3 fixed-seed samples, 2026-12-24: uniform code 11, focused 141 to 142 | schematic, including the tile |
| E | signoff sim, linearity, tt, 2026-12-24: a dark frame read 0, and uniform frames at 10, 50 and 90% of full scale read 27, 129 and 231 against 25.9, 128.8 and 230.8 from the measured I_SUM and I_DEINT, at EXP 17 | extracted tile, other blocks schematic |
| F | signoff run of the tile configuration, 2026-12-24: DRC, LVS, extraction, tile and rules benches | drawn tile, extracted capacitance |
| G | CI run of commit 9b2e6f6 (the README's results) | schematic with estimated wire loads, earlier design |

Run G simulated the earlier design, with I_DEINT 1.75 uA (full scale 7 uA), C_INT 20 pF, a comparator without the stored start level, and the tile not yet drawn. Its codes read higher than the current design's for the same light (the focus bench read 12, 32 and 163 at tt), so its ratio, step and linearity figures are only a guide to the current design. Runs A, B, C and E simulated the current design, with the worst linearity error at the 10% point in run E. Run D was made before the mismatch frames took the extracted tile. None of the runs covers the model, the logic bench, the flow, or the mismatch rows at slow_cold, fast_hot and fast_cold.
