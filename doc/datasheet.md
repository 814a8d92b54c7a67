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
                                                                                 CLK, RST_N, PDN, FAST, EXP[8:0]
```

The analog part runs from VDDA on the kit's sg13_hv devices, cap_cmim capacitors and rhigh resistors. The array is four copies of a drawn 4 by 4 tile with a 10 um pixel pitch (below). The photodiodes are not part of the macro.

![Drawn 4 by 4 pixel tile](tile.png)

The tile plot is made by `make plot` from the klayout.db script that draws the tile.

The bias block, the integrator and the comparator are drawn too, each by one klayout.db script, and every bench that holds them simulates them from their extracted layout. The bias block (120.0 by 199.7 um) places all its 2/8 um mirror units in one array and its 2/2 um cascode units in another, each inside a ring of dummies and point-symmetric about its one odd unit at the centre; a branch that needs half a unit, such as the de-integration sink's 8.5 units, has a half-width unit. The integrator (188.5 by 130.1 um) has its input pair and its mirror interdigitated with dummies at both ends, and C_INT as two by two 6 pF units on one Metal5 sheet.

![Drawn bias block](bias.png)

![Drawn integrator](integrator.png)

The comparator (94.6 by 88.4 um) is drawn in two wells around three NMOS rows. Its input pair and its latch are each split into equal fingers, placed in common centroid between dummies, with the same fingers in the schematic, and CS (2 pF) and REF (0.2 pF) are cap_cmim beside the amplifier.

![Drawn comparator](comparator.png)

The steering switches, the VCM divider and both level shifters are drawn as well, so every leaf block of the analog part is simulated from its extracted layout in every whole-macro bench. The steering block (63.5 by 88.5 um) sets its SLA, sink and dump switches in columns, each NMOS under its PMOS half, so that neighbours share their SLA, SUM, IDEINT and OUT diffusions and SUM and IDEINT each need one short strap with no switching line beside it; every gate line stays on the far side of its row, and the gate logic sits in rows of its own. The VCM divider (65.6 by 89.4 um) is one row of 100 kOhm rhigh units with a dummy at each end, beside its supply switch and its 1.9 pF decoupling capacitor. The up shifter (25.5 by 30.4 um) draws its latch pair as two mirror images about one axis, so both latch nodes see the same devices and wiring; the six shifters on RST, SH, AZ, INT, DEINT and the power-down line are copies of it. The down shifter (16.6 by 15.1 um), which takes CMP from VDDA to VDDD, is one cell.

![Drawn steering block](steer.png)

![Drawn VCM divider](vref.png)

![Drawn up shifter](shift_up.png)

![Drawn down shifter](shift_down.png)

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
| FAST | input | VDDD | Fast frames of 500 clocks (40 kS/s) while high, sampled with EXP at the start of each frame |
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
| CLK edge, 10 to 90% | | 2.0 | 2.5 | ns |
| IREF, sunk by the macro | | 10 | | uA |
| Photocurrent per pixel | 0.2 | | 20 | nA |
| Photodiode capacitance | | 15 | | fF |
| EXP, FAST low | 11 | | 400 | clocks |
| EXP, FAST high | 11 | | 100 | clocks |

VDDA and VDDD are independent. The sign-off corners are tt (tt devices, VDDA 3.3 V, VDDD 1.2 V, 27 C), slow_cold (ss, 3.0 V, 1.08 V, -40 C, worst-case passives) and fast_hot (ff, 3.6 V, 1.32 V, 105 C, best-case passives). VDDA at 3.6 V with VDDD at 1.08 V was run at the crossings outside the corners (doc/crossings.md), where the level shifters still toggled down to a VDDD of 0.90 V. Only the 20 MHz clock has been simulated. The frame rate, the exposure and the integration window all scale with the clock period.

## Frame and timing

A frame is exactly 1000 clocks (50 us, 20 kS/s), or 500 clocks (25 us, 40 kS/s) while FAST is high. The first frame starts on the clock edge that raises READY, and each later frame starts one frame after the one before. The phases are:

| Phase | Clocks | What happens |
|---|---|---|
| Reset | 30 | Photodiodes and storage nodes are reset to VRST. The integrator is in auto-zero. |
| Isolate | 10 | The shutter switches turn off and the exposure starts on the photodiodes alone, while the storage nodes settle on VRST. Reset is released on the last clock. |
| Exposure | EXP - 10 | The shutter switches connect each photodiode to its storage node. |
| Hold | 4 | The shutter switches turn off and the drops are frozen until Idle. |
| Open | 1 | Auto-zero ends. |
| Integrate | 64 | The summing line is steered onto the integrator. |
| De-integrate | CODE + 3, at most 259 | I_DEINT is steered onto the integrator and the FSM counts clocks until the comparator trips. |
| Idle | rest of the frame | Pixels in reset, integrator in auto-zero. |

The exposure lasts exactly EXP clocks, from the start of Isolate to the end of Exposure (0.55 to 20 us). The FSM samples FAST and EXP[8:0] together on the clock edge that starts a frame, and clamps EXP to 11 to 400 clocks, or to 11 to 100 clocks in a fast frame. Change FAST and EXP in the clocks after VALID, so that the new values apply to the next frame and are never sampled while they change. Every phase keeps its length in a fast frame, so only Idle is shorter, at least 42 clocks against 242, and the photodiodes are reset for at least 72 clocks before each exposure.

VALID rises EXP + CODE + 102 clocks after the frame starts, for codes 1 to 254. A negative or dark input reads 0, and VALID then rises EXP + 100 to EXP + 102 clocks after the start. An input at or above full scale reads 255 by EXP + 358 clocks, at most 758 clocks at EXP 400 and 458 clocks in a fast frame. CODE changes on the same edge as VALID rises and holds until the next VALID, so a register on CLK that takes CODE while it sees VALID high gets a settled code. You can also read CODE at any time before the next frame's VALID.

### The code

The code is

CODE = 64 I_SUM / I_DEINT

where I_DEINT is 2.125 uA (8.5 mirror units of a quarter of IREF, 2.12 uA measured at tt in the linearity bench). Full scale is therefore 4 I_DEINT = 8.5 uA of summed pixel current, and one code is 33.2 nA of I_SUM. The FSM subtracts the comparator's synchroniser latency and nominal delay (3 clocks) from the count and clamps the result to 0 to 255. I_SUM is the sum over the pixels of f(v), the square-law output current at the frozen drop v, less the current at zero drop. The drop of a pixel is its photocurrent times the exposure over the sense-node capacitance, about 78 fF in all with the 15 fF photodiode, the 50 fF storage capacitor and the switches (model bench's sense run at tt, CI run of commit 8528ad1, all eight blocks extracted). 16 nA for EXP 59 (2.95 us) gives a drop of 0.60 V at tt (pixel bench of the same run), at which one pixel carries 1.14 uA above its reset current (model bench's DC sweep of the same run).

The subtraction of 3 clocks is exact while the converter's own delay, from the moment the integrated charge is back at its start level to CMP at the FSM's first synchroniser stage, is under one clock less that stage's setup, about 49.8 ns; each further clock of delay reads one code higher. The drawn comparator alone takes 46.6, 47.7 and 44.9 ns on its corner's de-integration ramp at tt, slow_cold and fast_hot (napix_comparator configuration, CI run of commit 8528ad1), but the converter's whole delay, which also holds the integrator, both shifters and the charge that SUM takes from the sink's node at the DEINT edge, falls with the summed current: at tt it is 66.7 ns at 0.2 uA, 62.0 ns at 1 uA, 52.6 ns at 2.5 uA, 40.1 ns at 4.5 uA and 18.2 ns at 8 uA, and 69.8 to 24.4 ns at slow_cold and 65.4 to 10.4 ns at fast_hot (the model bench's converter runs, same CI run, all eight blocks extracted). Codes below about 30 to 40% of full scale, by corner, therefore read up to one code above 64 I_SUM / I_DEINT. The model computes each code with that delay, and the step is part of the linearity error below.

I_DEINT is a copy of IREF, so the code scales inversely with the reference current, and the tolerance of your reference becomes the gain error of the code. The ratio of the codes of two spots does not depend on it.

Choose EXP so that the focused spot stays below full scale at the brightest light you expect. With 64 nA on four pixels at EXP 59 the code is 141 at tt (focus bench, CI run below). In fast frames at EXP 100, with the four pixels at 9.39 nA for the same drop, it is 139 (fast bench, same run). An over-range spot reads 255, never a wrapped value.

![Code against spot size at constant flux](focus_codes.png)

The plot shows the focus bench's codes for 64 nA of total photocurrent on 64, 16 and 4 pixels, for each corner at the exposure searched there for a 0.6 V focused drop (59, 63 and 55 clocks), with the tile, bias block, integrator and comparator extracted, drawn from the focus bench of the CI run below. `make plots` redraws it from a sign-off run's focus bench folder, `build/signoff/napix/spec/focus` by default or the folder given as `FOCUS_RESULTS`.

## Model records

The following curves come from the Python model, whose square-law coefficients, pixel mismatch and comparator offset are fitted from block runs at each corner.

The code transfer over all 256 codes, with its integral nonlinearity, is made by `make model-linearity` from the model's linearity record.

![Model code transfer and INL](model_linearity.png)

The metric noise against illumination is made by `make model-noise` from the model's noise record. It is an estimate from ngspice .noise analyses of the blocks, because ngspice has no periodic noise analysis and its devices are silent in a transient.

![Model metric noise against illumination](model_noise.png)

A stochastic parallel gradient descent loop corrects a synthetic aberrated spot with the model in the loop, with three modes (defocus and both astigmatisms) and with five (adding both comas), at 20 and 40 kS/s. It is made by `make model-spgd` from the model's gradient-descent record. With the same metric and noise in both frame modes, the loop takes the same iterations at 40 kS/s in half the time, 1.9 to 2.7 ms with three modes and 2.9 to 4.5 ms with five for five seeds (model, fitted to the tt model bench run of commit 2efef8c).

![Model gradient-descent record](model_spgd.png)

## Power-down and wake-up

Raise PDN to power the macro down. Within three clocks the FSM abandons any frame in progress without a VALID, lowers READY and powers down the analog part. Every bias branch is cut, the IREF input is opened and the mirror gates inside are clamped, the VCM divider is cut, the shutter switches are turned off and VRST is pulled to VDDA so that no output transistor conducts. The FSM then holds every register, so CLK may be stopped after those clocks.

Lower PDN to wake the macro. CLK must run. PDN passes two synchroniser clocks, the analog part is powered up on the third, and the FSM then counts 196 clocks with READY low while the bias, VCM and the amplifiers settle and your reference brings IREF back down. It starts the first frame as READY rises on the 199th rising CLK edge after PDN falls, at most 9.95 us after PDN's edge plus READY's output delay. A PDN edge inside the first synchroniser stage's setup window is seen one clock later and still gives READY within 10 us, so the macro converts within the specification's 10 us whatever the phase of the edge (FSM bench at six phases). The first code is within 2 LSB of a settled one (wake-up row below).

RST_N resets the FSM at once and holds the power-down line low, so the analog part is biased while RST_N is low. Release RST_N away from a rising CLK edge, because it has no synchroniser. After RST_N is released the FSM goes through the same 196-clock wake-up, and READY and the first frame come on the 197th rising CLK edge, at most 9.85 us after the release. The benches ramp both supplies from zero over 1 us with RST_N low and release it at 2 us.

The macro draws 0.30 mW from VDDA and VDDD at tt while converting (focus bench, CI run of commit 8528ad1), not counting what your reference draws from VDDA to make IREF. In power-down the analog part draws 0.02 uA or less from VDDA and VDDD together, with the current into IREF counted, at the three corners (wake-up bench of the same run). The FSM stops its own clock behind a latch gate in power-down, so with CLK still running at the pin it draws 0.82 uA (typical Liberty) to 1.10 uA (slow Liberty) from VDDD (flow bench, gate-level switching of the routed netlist). That figure comes from the kit's typical, slow and fast Liberty, none of them fast and hot. At fast_hot the routed FSM's leakage alone exceeds the specification's 5 uA, with CLK running or stopped, so the macro fails its power-down limit there.

## What you must provide

**Reference.** Source 10 uA into IREF from a current source that cannot rise above VDDA, such as a PMOS mirror on VDDA. The benches use two 10/10 um sg13_hv PMOS devices in a mirror (tb/reference.spice). In power-down the pin takes only leakage, so your source rests at its compliance, which must not exceed VDDA. A source from a higher supply would pull the pin above VDDA. On release your source must bring the pin and its wiring back down to the mirror's gate voltage. The wake-up bench has 47 pF on IREF, and with that load the drawn bias block alone, extracted, had the de-integration current within 0.06% of its final value 5 us after release at the three corners (napix_bias configuration, CI run of commit 8528ad1). A resistor to VDDA is not a suitable reference, because its current depends on the pin voltage.

**Clock.** Feed CLK with full VDDD swing and edges of at most 2.5 ns from 10 to 90%, the longest transition that the kit's cell library allows at the FSM's first gate. The benches drive CLK with 2.0 ns edges, and the FSM flow times the routed logic with a 2.0 ns transition on CLK and reports no transition violation. A slower source, such as a sine from a crystal oscillator, needs a squaring buffer on VDDD ahead of the pin. The other digital inputs are driven through 1 kOhm.

**Supplies.** VDDA and VDDD within the operating conditions, and one common VSS.

**Photodiodes.** One photodiode a pixel, its cathode on PDn and its anode on VSS, with about 15 fF of junction capacitance and 200 pA to 20 nA of photocurrent. The benches model each one as a 15 fF capacitor, a photocurrent source that fades as its node nears 0 V, and a dark current of 1 fA at 27 C that doubles every 8 C. The macro resets each cathode to VRST in every frame, 0.4 to 0.7 V below VDDA over the corners (2.72 V at tt).

## Behavioural view

For simulation in a system on chip, `rtl/napix_view.sv` is a behavioural SystemVerilog view of the macro, not for synthesis. It has the macro's pins, holds the frame controller rtl/napix_fsm.sv unchanged, and computes each frame's code from the 64 photocurrents with the equations of the behavioural model (doc/model.md, Equations) at tt. The buses PD[63:0], EXP[8:0] and CODE[7:0] stand for the pins PD0 to PD63, EXP0 to EXP8 and CODE0 to CODE7. The view does not use VDDA, VDDD, VSS, IREF or the PD pins, so you can connect them as in your netlist or leave them open.

Compile the view with the FSM and give Icarus the folder of its parameter file, model/napix_view.svh:

```
iverilog -g2012 -I model -o soc.vvp soc_bench.sv rtl/napix_view.sv rtl/napix_fsm.sv
```

```
napix_view napix (
    .VDDA(vdda), .VDDD(vddd), .VSS(vss), .IREF(iref), .PD(pd),
    .CLK(clk), .RST_N(rst_n), .PDN(pdn), .FAST(fast), .EXP(exposure),
    .CODE(code), .VALID(valid), .READY(ready)
);
```

Give the photocurrents with the view's tasks, called through the instance, for example `napix.set_photocurrent(27, 16.0)`:

| Task | Action |
|---|---|
| set_photocurrent(pixel, nanoamps) | Sets the photocurrent of pixel 0 to 63 (pin PDn) in nA. A negative value or another pixel number is refused with an error. |
| set_dark() | Sets every photocurrent to 0. |

A photocurrent holds until you change it, and you can change it at any time. Each pixel collects the charge of its photocurrent from the start of Isolate to the start of Hold, so a change during an exposure counts for the part that follows it. To give a frame a new spot, change the photocurrents in the clocks after VALID, as you change FAST and EXP.

At the start of Hold the view freezes each pixel's drop with the model's sense equation, neighbour coupling, reset droop, pedestal and photodiode floor, and adds the pixel currents of the model's transfer table into I_SUM. When DEINT rises, the view raises the FSM's CMP input after

    (64 I_SUM / I_DEINT + V_OS / V_LSB) T_CLK + t_D(I_SUM)

where T_CLK is the length of the Integrate phase over 64, and CMP falls again with auto-zero or power-down. The FSM counts the clocks to CMP itself, so the latency, the clamps to 0 and 255, fast frames, power-down and the wake-up count are those of the RTL. A crossing later than 260 clocks is not scheduled, because the FSM has ended the conversion at 255 by then. For your testbench's checks the view keeps the last frame's line current `frame_sum` (A), crossing `frame_crossing` (clocks after DEINT) and drops `frame_drop` (V).

The parameters in model/napix_view.svh are written by model/write_view.py from the model fitted to a model bench run at tt (`make model-view`, which runs the model bench first), and its first line names that run and its commit. The view therefore holds typical conditions only (tt devices, VDDA 3.3 V, 27 C) with IREF at its nominal 10 uA. It leaves out mismatch, noise, the supply and power-down currents, the analog settling after wake-up and any effect of the frame rate. The clock period is measured, but the parameters were fitted at 20 MHz.

`make view` runs the view's Icarus bench (tb/view_bench.sv), which is also the own row view_bench of signoff/napix.toml. It requires every code to equal the model's, every crossing to lie within 0.001 clocks of the model's and every transistor code to be met within 1 LSB, and it counts any unknown output after reset as a failure.

| Frame | Mode and EXP (clocks) | Transistors | Model | View |
|---|---|---|---|---|
| 64 nA on all 64 pixels | regular, 59 | 11 | 11 | 11 |
| 64 nA on the centre 16 | regular, 59 | 28 | 28 | 28 |
| 64 nA on the centre 4 | regular, 59 | 141 | 141 | 141 |
| 32 nA on PD27 and PD28, moved to PD35 and PD36 halfway through the exposure | regular, 59 | | 141 | 141 |
| 20 nA on every pixel | regular, 40 | 255 | 255 | 255 |
| 20 nA on every pixel | regular, 400 | 255 | 255 | 255 |
| 9.39 nA on each of the centre 4 | fast, 100 | 139 | 139 | 139 |
| the same 37.57 nA over all 64 pixels | fast, 100 | 11 | 11 | 11 |
| 20 nA on every pixel | fast, 100 | 255 | 255 | 255 |
| the centre 4 at 9.39 nA after that frame | fast, 100 | 139 | 139 | 139 |
| the centre 4 at 9.39 nA with EXP 400 asked | fast, clamped to 100 | | 139 | 139 |
| Gaussian spot of sigma 1 pixel, 64 nA | regular, 59 | | 35 | 35 |
| dark | regular, 59 | | 1 | 1 |
| 5 nA on PD27 | regular, 400 | | 168 | 168 |
| 20 nA on PD27, at the floor | regular, 400 | | 255 | 255 |
| the centre 4 at 16 nA, first frame after a power-down in an exposure | regular, 59 | | 141 | 141 |

The transistor codes come from the focus, over-range and fast benches at tt in the CI run of commit 8528ad1, with all eight blocks extracted. The model's codes come from the model fitted to the tt model bench run of commit 9ae9a3b, and the view's from `make view` on the parameter file of that run. The view read every code of the model, printed every crossing with the same four decimals as the model (the bench allows 0.001 clocks), and read every transistor code exactly, with 0 failures in 13,608 checks over 13,554 clocks. The bench took 0.3 CPU-seconds for its build and run together, and 0.8 CPU-seconds as `signoff sim signoff/napix.toml view --corner tt`.

At the bottom of the range the view can read one code above the macro. A dark frame reads 1 in the model and the view, with a crossing of 1.39 clocks on 3.6 nA of line current, where the linearity bench's dark frame read 0 on the transistors with -0.84 nA in its window (EXP 17, same CI run). A crossing close to a code edge can also differ by one code: in the model's Gaussian record the Gaussian spot read 35 against 36 on a transistor frame, with the crossings 0.06% apart (doc/model.md, Gaussian spot).

## Results

Every figure below comes from the CI run of commit 8528ad1 (`.ci/run` on a clean clone, SIGNOFF PASS for all ten sign-off configurations). Every leaf block of the analog part, the tile, the bias block, the VCM divider, the steering switches, the integrator, the comparator and both level shifters, is simulated from its drawn layout with extracted capacitance wherever a bench holds it, and the FSM is its RTL co-simulated in ngspice; "all eight extracted" is the whole macro. Rows marked (own) are the project's own rows beside the specification's. A mismatch row gives its worst sample.

| Row | Limit | tt | slow_cold | fast_hot | fast_cold | View |
|---|---|---|---|---|---|---|
| Focused-to-uniform code ratio, 64 nA on 4 against 64 pixels | at least 6 (stretch 10) | 12.8 | 13.1 | 12.0 | | all eight extracted |
| Smallest code step of the focus sweep (LSB) | at least 1 | 17 | 26 | 10 | | all eight extracted |
| Exposure for a 0.6 V focused drop (clocks) and the frame's drop (V) | | 59, 0.602 | 63, 0.604 | 55, 0.600 | 55, 0.600 | all eight extracted |
| Linearity error at 10, 50 and 90% of full scale (LSB) | at most 4 | 1.17 | 0.92 | 0.88 | | all eight extracted |
| Integrator phase margin with the line load (deg) | at least 55 | 84.9 | 94.4 | 76.1 | | extracted integrator, comparator |
| Pixel current sigma/mean at 0.6 V, 30 samples | at most 0.05 | 0.014 | | | | extracted tile, bias, integrator, divider, up shifter |
| First code after 10 us of wake-up against a settled one (LSB) | at most 2 | 0 | 0 | 0 | | all eight extracted |
| Active power (mW) | at most 2 | 0.30 | | | | all eight extracted |
| Power-down current of the analog part (own share, uA) | at most 3 | 0.0019 | 0.0013 | 0.020 | | all eight extracted |
| Power-down current of the routed FSM, CLK running (own share, uA) | at most 2 | 1.10 | | fails: the leakage alone is above the whole macro's 5 uA | | routed FSM, largest of three Liberty corners, none fast and hot |
| Bias start-up settling (us) | at most 10 | 0.23 | 0.57 | 0.15 | | extracted bias, divider, integrator, comparator |
| Model against transistors on the code ratio (%) | at most 10 | 0 | 0 | 0 | | model and all eight extracted |
| Model against transistors on the crossing ratio (own, %) | at most 2 | 0.005 | 0.28 | 1.33 | | model and all eight extracted |
| Model INL over 256 codes, stretch (LSB) | at most 1 | 0.78 | 0.87 | 0.71 | | model |
| FSM bench failures, reset unknowns | 0 | 0, 0 | | | | RTL |
| Flow violations; setup and hold slack at slow and fast with 5% derate (ns) | 0; at least 0 | 0; 9.54 and 0.12 | | | | routed FSM |
| Over-range spot, lower code at EXP 40 and 400 (own) | at least 255 | 255 | 255 | 255 | | all eight extracted |
| Fast frames at EXP 100: focused-to-uniform code ratio, each frame after a fast frame (own) | at least 6 | 12.6 | 12.9 | 13.7 | | all eight extracted |
| Fast frames at EXP 100: focused code after an over-range frame less that after a focused frame (own, LSB) | -1 to 1 | 0 | 0 | 0 | | all eight extracted |
| Converter offset, mean less and plus 3 sigma, 30 samples (own, LSB) | -1 to 1 | -0.113 to 0.010 | | | | extracted integrator, comparator, steering, divider, shifters |
| Ratio under mismatch, 3 and 2 samples (own) | at least 6 | 12.6 | | | 14.2 | all eight extracted |
| Focused less uniform code under mismatch (own, LSB) | at least 1 | 128 | | | 194 | all eight extracted |
| Focused code under mismatch (own) | at most 254 | | | | 213 | all eight extracted |
| Tile alone: 2 by 2 spot against 16 pixels, summing-line current (own) | at least 4 | 5.19 | 4.82 | 5.47 | | extracted tile |
| Bias block alone: I_DEINT 5 us after release with 47 pF on IREF, from final (own, %) | at most 0.2 | 0.022 | 0.010 | 0.060 | | extracted bias |
| Integrator alone: phase margin with the line load (own, deg) | at least 55 | 85.0 | 94.5 | 76.2 | | extracted integrator |
| Comparator alone: delay from OUT crossing its trip level to CMP on the corner's de-integration ramp (own, ns) | at most 50 | 46.6 | 47.7 | 44.9 | | extracted comparator |
| Steering block alone: charge that SUM gives up at the DEINT edge beyond the sink's settled current, OUT at full scale, with the bias block's sink (own, LSB) | -0.3 to 0.3 | 0.125 | 0.111 | 0.139 | | extracted steering |
| VCM divider alone: VCM within 1 mV after PDA falls, 0.1 pF load (own, us; repeats the schematic) | at most 4.85 | 1.96 | 3.10 | 1.12 | | extracted divider |
| Up shifter alone: difference of the delays of the two INT edges into the INT lines' load (own, ns) | at most 3 | 0.51 | 1.15 | 0.32 | | extracted up shifter |
| Down shifter alone: delay from a VDDA edge of CMP into the FSM's input (own, ns) | at most 3.5 | 0.74 | 1.58 | 0.50 | | extracted down shifter |

| Drawn block | Size (um) | DRC errors | LVS | N+ Activ to substrate tie, LU.b at most 20 (own, um) |
|---|---|---|---|---|
| tile | 45.7 by 49.0 | 0 | match, 124 devices, 22 ports | 1.59 |
| bias block | 120.0 by 199.7 | 0 | match, 29 devices, 10 ports | not measured by its configuration |
| integrator | 188.5 by 130.1 | 0 | match, 31 devices, 10 ports | 9.28 |
| comparator | 94.6 by 88.4 | 0 | match, 43 devices, 8 ports | 8.14 |
| steering | 63.5 by 88.5 | 0 | match, 54 devices, 10 ports | 17.07 |
| VCM divider | 65.6 by 89.4 | 0 | match, 7 devices, 5 ports | no NMOS |
| up shifter | 25.5 by 30.4 | 0 | match, 14 devices, 6 ports | 8.07 |
| down shifter | 16.6 by 15.1 | 0 | match, 4 devices, 5 ports | 3.88 |

The fast_cold column is ff devices, VDDA 3.6 V, VDDD 1.32 V, -40 C and best-case passives, where the pixel current and so the focused code are highest. The focus bench read codes 11, 28 and 141 at tt, 15, 41 and 196 at slow_cold, and 8, 18 and 96 at fast_hot, and the linearity bench's dark frame read 0 at every corner. Both stretch goals, a ratio of 10 and a model INL of 1 LSB, are met at every corner. The fast rows come from the fast bench, which runs consecutive 500-clock frames at EXP 100, the longest exposure of a fast frame, where Idle is shortest: 42 clocks after an over-range frame (every pixel at 20 nA). Its focused frames hold the four centre pixels at the level that gives a 0.6 V drop in 100 clocks at the corner (9.39, 10.00 and 8.79 nA), and its ratio takes a focused and a uniform frame that each follow a fast frame (Frame controller, Fast frames in the whole macro).
