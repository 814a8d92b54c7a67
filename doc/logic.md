# Frame controller

The only logic of Napix is the frame controller `napix_fsm` (rtl/napix_fsm.sv), a SystemVerilog FSM on VDDD that sequences exposure, conversion and power-down. In the whole-macro benches it is co-simulated in ngspice through `napix_fsm_cosim`, which packs its ports into one input and one output vector. This page covers the FSM's phases, its testbench and reset test, its run through the stock OpenROAD flow and its power-down current.

## Phases

A frame is 1000 clocks of the 20 MHz clock (20 kS/s), or 500 clocks (25 us, 40 kS/s) while FAST is high. FAST and EXP[8:0] are sampled together on the clock that starts the Reset phase, and EXP is clamped to the range of the sampled mode. Both can therefore change between any two frames, and a change during a frame takes effect with the next one. Every phase keeps its length in fast frames, so only Idle is shorter.

| Quantity | FAST low | FAST high |
|---|---|---|
| Frame | 1000 clocks (50 us) | 500 clocks (25 us) |
| EXP | 11 to 400 clocks | 11 to 100 clocks |
| Idle, at least | 242 clocks | 42 clocks |
| Photodiode reset through SH (Idle and Reset), at least | 272 clocks | 72 clocks |
| Storage node reset (RST high from Idle into Isolate), at least | 281 clocks | 81 clocks |

The longest conversion of a fast frame takes 30 + 100 + 5 + 64 + 259 clocks, which leaves 42 clocks of Idle.

| Phase | Clocks | RST | SH | AZ | INT | DEINT |
|---|---|---|---|---|---|---|
| Wake | 196 after PDA falls or after reset, READY low | 1 | 0 | 0 | 0 | 0 |
| Reset | 30 | 1 | 1 | 1 | 0 | 0 |
| Isolate | 10, RST falls on the last clock | 1 | 0 | 1 | 0 | 0 |
| Exposure | EXP - 10 | 0 | 1 | 1 | 0 | 0 |
| Hold | 4 | 0 | 0 | 1 | 0 | 0 |
| Open | 1 | 0 | 0 | 0 | 0 | 0 |
| Integrate | 64 | 0 | 0 | 0 | 1 | 0 |
| De-integrate | until CMP, at most 259 | 0 | 0 | 0 | 0 | 1 |
| Idle | rest of the frame | 1 | 1 | 1 | 0 | 0 |

The exposure runs from the SH edge that starts Isolate to the SH edge that starts Hold, so it lasts exactly the clamped EXP. CMP passes two flip-flops, and the comparator's nominal delay adds a third clock, so the code is the count of de-integration clocks less 3, clamped to 0 and 255. A CMP that is already high on the first de-integration clock gives 0, and a count that reaches 259 gives 255. The latency of 3 is exact while the converter's delay, from the moment the integrated charge is back at its start level to CMP at the first synchroniser stage, is under one clock (50 ns less that stage's setup). Each further clock of delay reads one code higher, and a negative delay reads one code lower. VALID is a one-clock strobe that comes with the clock that ends DEINT, and CODE holds its value until the next strobe.

FAST is a synchronous input like EXP, timed with the same input delay. Should it change inside the setup window of the sampling clock, a fast frame can start with an exposure of up to 400 clocks. That frame then ends on its first Idle clock instead of wrapping its count, and the next frame samples both inputs afresh.

PDN is synchronised in two flip-flops as well. Two clocks after PDN rises, the next clock sets PDA and drives RST high and SH, AZ, INT, DEINT and READY low, and the FSM returns to Wake. When PDN falls, PDA falls on the third rising edge, and READY rises with the first Reset phase 196 clocks later. RST_N resets every register at once; in reset, PDA, READY and CODE are low and RST is high. Power-down and reset act in a fast frame exactly as in a regular one, and the first frame after either samples FAST afresh.

### Wake-up count

The specification's macro is ready to convert 10 us after power-down release, so READY and the first Reset phase must come within 200 clocks of PDN falling at the pin. The synchroniser's two stages and the output register take three of those clocks. The Wake phase counts 196 rather than 197, because a PDN edge inside the setup window of the first stage or of the clock gate's latch is seen one clock late, and READY's output delay must still fit. READY therefore rises on the 199th rising CLK edge after PDN falls, at most 9.95 us after it plus the output delay. After RST_N rises with PDN low, READY and the first Reset phase come on the 197th rising edge, at most 9.85 us later.

The count is the parameter WAKE_CLOCKS of napix_fsm, and napix_fsm_cosim passes it through with the same default. A bench can build its own co-simulated copy with a shorter count, for example with `iverilog -Pnapix_fsm_cosim.WAKE_CLOCKS=40`. The Makefile's rtl target, the FSM testbench, the reset test, the flow, the wake-up bench and the behavioural view (datasheet, Behavioural view) keep the default.

### Clock gate

In power-down the core clock is stopped by a latch and an AND gate at the root of the tree. The latch is transparent while CLK is low, and its enable is low only while PDN, the synchronised PDN and PDA are all high, so the gate closes one clock after the outputs reach their power-down levels. PDN falling reopens the gate without a clock. A PDN edge close to a rising CLK edge can therefore shorten the first pulse after release. On that pulse every register except the synchroniser's first stage already holds its next value, so the pulse cannot corrupt the state.

## Testbench

`make fsm` builds and runs tb/fsm_bench.sv and tb/fsm_reset.sv in Icarus Verilog (iverilog -g2012). The testbench drives the FSM through a converter model (tb/fsm_converter.sv). The model integrates a summed current while INT is high and de-integrates a fixed current while DEINT is high, both in units of I_DEINT, and resets while AZ is high. CMP rises 36 ns after the integrator crosses zero, within the comparator's 35 to 37 ns on the schematic. A summed current of N/64 therefore crosses exactly N clocks after DEINT rises and must read code N.

A monitor samples every output 1 ns after each rising edge. For every frame it checks the exposure against the clamped EXP, the Reset, Isolate, Hold, Open and Integrate lengths, RST falling one clock before SH rises, AZ falling one clock before INT rises, DEINT following INT, the strobe and the code. The mode of each frame is taken from FAST at the clock edge that starts its Reset phase. On every clock it checks that no output is unknown, that the frame period is 1000 clocks, or 500 clocks for a fast frame, that READY rises together with the first Reset phase on the 199th rising edge after PDN falls at the pin (or the 197th after RST_N rises) and within 10 us of that edge, that RST, SH and AZ hold their levels during a conversion, that the power-down levels hold while PDA is high, and that the core clock does not run in power-down. It also checks that each frame runs in the mode that its case expects, and at the end that at least 20 periods of each mode were checked. Each failed check adds 1 to the count. The testbench prints `failures = N` only when it has run every case, and stops with an error after 200,000 clocks, so a run that hangs gives no figure and fails.

| Case | Expected | Read |
|---|---|---|
| Codes 0, 1, 128, 253, 254, 255 | the same codes | 0, 1, 128, 253, 254, 255 |
| CMP high before de-integration (negative input) | 0, after 1 DEINT clock | 0 |
| No crossing (no de-integration current) | 255, after 259 DEINT clocks | 255 |
| Over-range input (code 300) | 255 | 255 |
| EXP 0, 5, 11, 400, 401, 511 | exposures of 11, 11, 11, 400, 400, 400 clocks | as expected |
| EXP changed during the exposure | this frame keeps EXP 100, the next one takes 300 | as expected |
| Power-down in each of the 9 phases, released 1, 10, 24, 26, 30 and 49 ns after a clock edge | safe levels 3 clocks after PDN, no VALID, PDA falls 3 clocks after release, READY on the 199th clock after release and within 10 us, code 100 in the first frame | as expected |
| Reset in each of the 9 phases, released at the same six times after a clock edge | reset levels at once, READY on the 197th clock after release and within 10 us, code 100 in the first frame | as expected |
| FAST raised between two frames | the next frame lasts 500 clocks | as expected |
| Codes 0, 1, 128, 253, 254, 255 and no crossing, fast frames | the same codes, and 255 after 259 DEINT clocks | as expected |
| EXP 0, 5, 11, 100, 101, 400, 511, fast frames | exposures of 11, 11, 11, 100, 100, 100, 100 clocks | as expected |
| FAST lowered during a fast exposure at EXP 400, and raised during a regular one | the frame keeps its mode and exposure (100 or 400 clocks), the next one takes the other | as expected |
| FAST changed one clock before the Reset phase, both ways | the new frame takes the new mode | as expected |
| Power-down and reset in each of the 9 phases of a fast frame | as for a regular frame, and a fast first frame | as expected |

Each power-down and reset case first checks that it was aimed at the intended phase. The run of `signoff sim signoff/napix.toml fsm --corner tt` with the 196-clock wake-up made 26,033 checks over 100,443 clocks with 0 failures (RTL, Icarus Verilog 13, about 4 CPU-seconds for both benches). With the earlier count of 200 the same testbench counts 74 failures, two for each of its 37 wake-ups (the clock count and the 10 us bound).

The reset test holds RST_N low while CLK, PDN, FAST, CMP and EXP are unknown, first with CLK itself unknown and then for 50 clocks, and then releases reset with known inputs and FAST high and runs 2500 clocks, which hold four fast frames. It counts every unknown output bit at each of its 2555 samples and prints `reset_unknowns = N`. The same run read 0.

The planted fault tests/faults/deint_latency.patch drops the latency from the code, so every code reads 3 high. Applied to a copy of the project, the testbench counted 103 failures and `signoff sim signoff/napix.toml fsm --corner tt` reported the fsm_bench row as missed. `signoff run signoff/napix.toml --only faults` was not used, because it first runs every row without faults, whole-macro benches included.

## Fast frames in the whole macro

The fast bench (`signoff sim signoff/napix.toml fast --corner CORNER`, tb/frames.py) runs the whole macro with FAST high from power-up and EXP 100, the longest exposure of a fast frame, where Idle is shortest: 42 clocks after an over-range frame, whose de-integration lasts all 259 clocks. It first searches, with the corner's pixel bench, the exposure nearest a 0.6 V focused drop at 16 nA, and scales that pixel current to the level that gives the same drop in 100 clocks (fast_level_na). It then makes two runs side by side, each of consecutive 500-clock frames with the light changed as each Reset phase starts:

- recovery: an over-range frame (every pixel at 20 nA, which also takes each photodiode, isolated from Hold on, to its floor) and then the four centre pixels at the fast level;
- steady: the four centre pixels at the fast level in two frames, and then the same flux spread over all 64 pixels.

fast_ratio (own, at least 6) is the steady run's second code over its third, so both frames follow a fast frame. fast_recovery (own, -1 to 1 LSB) is the focused code after the over-range frame less the steady run's second code, the focused frame after a focused frame at the same exposure. In the CI run of commit 8528ad1 (all eight leaf blocks extracted, the bench's co-simulated FSM with the short wake-up count of 40) it read:

| Corner | Searched EXP (clocks) | Fast level (nA) | Focused drop (V) | Focused after focused | Uniform after focused | Ratio | Over-range | Focused after over-range | Its drop (V) | Recovery (LSB) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 59 | 9.39 | 0.5991 | 139 | 11 | 12.64 | 255 | 139 | 0.5991 | 0 |
| slow_cold | 63 | 10.00 | 0.5991 | 193 | 15 | 12.87 | 255 | 193 | 0.5991 | 0 |
| fast_hot | 55 | 8.79 | 0.5994 | 96 | 7 | 13.71 | 255 | 96 | 0.5994 | 0 |

The focused pixel's drop after the over-range frame was within 0.03 mV of its drop after a focused frame at every corner. The two runs took this much ngspice analysis time and these iterations on one thread, each beside the other benches of the CI run:

| Corner | Recovery: clocks, iterations, analysis (s) | Steady: clocks, iterations, analysis (s) |
|---|---|---|
| tt | 924, 39,680, 317 | 1296, 54,692, 432 |
| slow_cold | 978, 41,607, 348 | 1300, 54,681, 418 |
| fast_hot | 881, 37,404, 307 | 1292, 54,959, 414 |

Before this bench the fast rows came from single frames at the searched exposure, where Idle was 79 to 87 clocks and every waveform up to the code was the focus bench's (CI run of commit 2b427b8: ratios 12.8, 13.1 and 12.0, recovery 0).

## Flow

`make flow` runs flow/napix_flow.py, which takes the FSM through the stock OpenROAD flow for ihp-sg13g2 ($FLOW_HOME) from the RTL, read by Yosys's read_slang. The flow repairs setup and hold at both the slow and fast corners with a hold margin of 0.1 ns. The tracks are put on the cells' grid, and the clock tree is built behind the clock gate only, so no buffer sits on the free-running clock. The SDC (flow/napix_fsm.sdc) sets the 20 MHz clock with 0.2 ns of setup and 0.05 ns of hold uncertainty, 0.1 to 2 ns of input delay on RST_N, FAST and EXP, 0 to 2 ns of output delay into 10 fF, and 5% early and late derates on cells and nets. PDN and CMP go straight into synchronisers, so they are bounded at 10 ns without clock latency and have no hold check.

The script then times the routed database on its own. It extracts parasitics with the platform's OpenRCX rules, scales them by 1.11 for the slow corner (1.08 V, 125 C) and by 0.89 for the fast corner (1.32 V, -40 C), and reads each corner's Liberty. It prints these figures, given here from `make flow` on the FSM of commit d291dfb (the 196-clock wake-up):

| Figure | Limit | Value |
|---|---|---|
| flow.violations | at most 0 | 0 |
| flow.setup_slack_ns | at least 0 | 9.540 (slow, the 10 ns bound on PDN and CMP) |
| flow.hold_slack_ns | at least 0 | 0.116 (fast) |
| flow.pd_clock_current_ua | at most 2 (own row powerdown_current_fsm), with the analog part within the 5 uA of the whole macro | 1.095 (slow Liberty) |

The violations are the detailed router's DRC errors, OpenROAD's antenna check, the slew, capacitance and fanout violations at both corners, and the items of the platform's KLayout DRC deck. The flow inserts the platform's metal fill (USE_FILL), after which the KLayout deck still reports 12 items of its density rules (global density of Activ, GatPoly and Metal1 to Metal5, and the 800 um window coverage of Activ and Metal1 to Metal4), against 15 without the fill (flow bench of the CI runs of commits 197c499, 1f9e182 and 2b427b8, and a flow run without the fill on a scratch copy, 2026-12-24). These rules are written for a whole chip and are met by its fill, so they are printed but not counted, and they stand in signoff/pending. The flow with the FAST input still leaves the same 12 items. The setup figure is set by the 10 ns bound on CMP, whose path to the first synchroniser stage takes 0.27 ns and its setup 0.19 ns at the slow corner. At the slow corner the recovery check of RST_N has 46.3 ns of slack and the clock gate's check 23.8 ns (same run).

With the 196-clock wake-up the routed FSM has 507 instances (59 registers and 31 clock buffers) on a die of 28,732 um^2 (a 169.5 um square), which the flow sizes from the cells at 35% utilisation. These figures come from the same `make flow` run, which took 145 CPU-seconds of its tools on 2 threads. With the earlier count of 200 the FSM had 513 instances on a 172 um square (`signoff sim signoff/napix.toml flow --corner tt`, commit 2b427b8). The flow's own `make lvs` is not run, because it fails as installed.

## Power-down current

The flow simulates the routed netlist (6_final.v with the kit's cell models) in Icarus through reset, wake-up and into a frame, asserts PDN, and records 1000 clocks of power-down at 20 MHz into a VCD (flow/powerdown.sv). OpenSTA weighs that switching with the routed parasitics and each Liberty, and the current is the total power over the Liberty's supply voltage. Only the clock gate's latch and AND gate see the clock, so the current is the latch's internal power and the leakage of the cells. The table comes from the `make flow` run of commit d291dfb.

| Liberty | Supply (V) | Internal (uW) | Leakage (uW) | Current (uA) |
|---|---|---|---|---|
| typ, 25 C | 1.20 | 0.87 | 0.11 | 0.82 |
| slow, 125 C | 1.08 | 0.69 | 0.50 | 1.09 |
| fast, -40 C | 1.32 | 1.07 | 0.24 | 0.99 |

The flow bench prints the largest of these as flow.pd_clock_current_ua. The power-down row itself (wakeup.pd_current_ua) is measured by the wakeup bench, in which the co-simulated FSM draws no current. The FSM's figure must therefore be added to it: at tt the wakeup bench read 0.002 uA (run below), so at tt the macro draws about 0.82 uA in power-down, within the 5 uA limit. The Liberty corners do not match the specification's corners (none is fast and hot), so the figure is an estimate from the routed layout and the kit's Liberty, not a transistor simulation. At fast_hot the routed FSM's leakage alone exceeds the 5 uA, so the macro fails the limit there (signoff/pending, powerdown_fast_hot).

The clock gate does not change the co-simulated conversions. With the gated RTL, `signoff sim signoff/napix.toml wakeup --corner tt` (schematic, 480 CPU-seconds) read codes 142 and 142, a wake-up error of 0 LSB and 0.00098 uA in power-down, the same codes as before the change.

With the 196-clock wake-up, `signoff sim signoff/napix.toml wakeup --corner tt` on commit d291dfb (tile, bias block, integrator and comparator extracted, the other blocks as schematics) read codes 105 and 105, a wake-up error of 0 LSB and 0.0019 uA in power-down. The first VALID came at 43.03 us, which puts the first Reset phase 9.925 us after PDN began to fall at 20 us. The run took 599 s of analysis and 77,465 iterations on one thread.
