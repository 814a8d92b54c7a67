Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the specification and the plan, and again later from the plan alone. Each finding below names the case that fails, how serious it is, what was changed, and the bench or test that covers it. A second review's cases (S1 to S5) follow the first review's (R1 to R11), and the review of the first landing (D1 to D6) comes last. The figures in the failing cases are the reviewers' hand estimates, not simulations.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Resetting the pixels at the start of de-integration passes reset charge through the M4 devices into SUM; at fast_hot the 90% point reaches 5.3 LSB against the 4 LSB linearity limit.
     - serious
     - Pixels stay frozen through de-integration and are reset only in Idle; the window is closed by steering the array line off SUM.
     - linearity bench, every corner
   * - R2
     - With the signal current flowing through the auto-zero switch during Hold, C_INT starts the window holding I_SUM R_on, up to 24 LSB at 90% of full scale at slow_cold.
     - serious
     - Outside Integrate the array line flows into OUT, which the follower holds at VCM, so the auto-zero switch opens with no current; both window edges come from the INT line through one shifter.
     - linearity bench at slow_cold
   * - R3
     - Positive switch pedestals make a dark frame integrate a negative current; OUT ends above VCM, no crossing occurs, and a dark or dim frame reads 255.
     - serious
     - The FSM gives code 0 when CMP already reads high at the start of de-integration and clamps count less latency at 0; the pixel dummies hold the total pedestal under 3 mV.
     - dark frame of the linearity bench (dark_code); pixel bench prints the pedestal; fsm bench cases for a comparator high before de-integration and for no crossing
   * - R4
     - With the focused spot at 50% of full scale the uniform spot reads 4 to 10 codes, so one code is 10 to 25% of the ratio against the 10% model-agreement limit.
     - serious
     - I_DEINT is 2.125 uA (full scale 8.5 uA), so the focused code is 121 at tt on the extracted tile and stays under full scale at fast and cold. The model computes integer codes through the measured pedestal, offset, converter delay and latency, and reads the transistors' codes exactly at the three corners; the uniform code at fast_hot (7.96 clocks) sits near a code edge.
     - focus bench prints both codes at every corner; model bench (model_agreement at every corner)
   * - R5
     - During Reset the photocurrent loads VRST, so every storage node starts low by up to 2.7 mV for 64 nA and by 10 LSB worth for 64 pixels at 20 nA.
     - serious
     - An Isolate phase of 10 clocks (SH low, RST high) ends every reset; the exposure runs from that SH edge and still lasts exactly EXP clocks.
     - linearity bench, 90% point at the shortest exposure
   * - R6
     - About 46 whole-macro frames would take 56 to 100 minutes of CI on 2 cores.
     - serious
     - Frame budget a bench (focus 3, linearity 4, wake-up 2); every transient stops at the last code it needs; faults aim at the short benches; the CPU time of one frame is recorded in the README.
     - README, CPU time and CI wall time
   * - R7
     - A crossing reaches the FSM three clocks late, so codes from 254 up all read 255.
     - minor
     - De-integration runs 256 clocks plus the latency.
     - fsm bench at codes 253, 254 and 255
   * - R8
     - VRST slews 6 pF by 0.9 V on 1 uA, 4.4 to 5.7 us at slow_cold.
     - minor
     - SH low in power-down; VRST has until the end of the first Isolate phase; the benches load VRST with the array.
     - wakeup bench, every corner
   * - R9
     - An opened IREF input floats with a resistive bench source.
     - minor
     - IREF is opened by a series switch in power-down and the mirror gates are clamped; the bench reference is a host PMOS mirror that cannot rise above VDDA.
     - wakeup bench, power-down current
   * - R10
     - Photocurrent flows from VDDA through VRST in power-down, 1.28 uA at 20 nA a pixel.
     - minor
     - SH low in power-down.
     - wakeup bench, every pixel at 20 nA during power-down
   * - R11
     - The comparator delay is an unbudgeted 1 LSB.
     - minor
     - Its nominal value is subtracted with the synchroniser latency, and its spread is in the linearity budget.
     - linearity bench, every corner
   * - S1
     - 64 pixels at 20 nA with EXP 40 drive about 62 uA on the array line; steered into OUT during de-integration, that current exceeds the integrator's class-A sink, lifts OUT past VCM, and the over-range spot reads near 0 instead of 255.
     - serious
     - During De-integrate the steering block sends the array line to a dump clamp of its own (a PMOS in its own well), so OUT only sees the de-integration ramp.
     - overrange bench (own row, code_min at least 255), every corner
   * - S2
     - With CLK running in power-down, about 45 flip-flops and their clock tree switch more than 190 fF at 20 MHz, so VDDD alone can exceed the 5 uA power-down limit; the co-simulated FSM draws no supply current, so the wakeup bench cannot see it.
     - serious
     - A latch and an AND gate at the root of the tree stop the FSM's clock one clock after the outputs reach their power-down levels, and PDN reopens them. The routed FSM then draws 0.81 to 1.07 uA in power-down with CLK running (kit Liberty, gate-level switching).
     - flow bench, flow.pd_clock_current_ua; fsm bench checks that the core clock stops in power-down
   * - S3
     - A wake-up bench with every pixel at 20 nA after release would compare two clipped codes, so any settling error passes.
     - serious
     - Every pixel is at 20 nA only during power-down; after release a 4-pixel spot at 15 nA and EXP 55 sets an on-scale code, and the measurement fails when either code is outside 1 to 254.
     - wakeup bench; test_wakeup_clipped_codes_fail
   * - S4
     - No whole-macro mismatch run, so the start and end levels of a conversion (integrator against comparator offset, about 4 mV sigma together) are never checked against 1 LSB.
     - serious
     - The comparator stores the start level during auto-zero, so its threshold follows the start level whatever the offsets of both amplifiers.
     - offset bench (converter_offset, 30 samples at tt); macro bench in the napix_macro configuration (3 samples at tt, 2 at fast and cold)
   * - S5
     - A pixel bench with one tile on the bias block runs the reference units at four times the array's current density and reads the mismatch about 10% low.
     - minor
     - The pixel bench loads VRST with the whole array, so every reference unit carries 3.9 nA as in the macro.
     - pixel bench
   * - D1
     - A whole-macro frame cost about 8 CPU-minutes at tt against a budget of 2, so the sign-off took 39 minutes on 8 cores and would need about two hours on 2 cores.
     - serious
     - The step is capped at a tenth of the clock and reltol is 1e-3, and the focus, over-range, linearity, mismatch and model frames run as single-frame runs side by side. A 1000-clock frame still costs about 2.5 to 3 CPU-minutes, and the extracted tile adds about a quarter (its 64 reference units of a tile are separate devices), so the frame target is missed after the attempts listed in the design notes and stays in signoff/pending.
     - design notes, frame cost table; focus codes unchanged at tt
   * - D2
     - With PDN high, IREF was clamped to VSS, so a host reference delivered 10.02 uA in power-down against the 5 uA limit.
     - serious
     - A series switch opens IREF, the mirror gates are clamped, the pin drives the mirror gate and the cascode bias has a branch of its own.
     - wakeup bench at every corner, host PMOS mirror with 47 pF on IREF, IREF current counted
   * - D3
     - At sf and fs, VDDA 3.6 V with VDDD 1.08 V and -40 C, the level shifter's latch might not flip.
     - estimated serious, holds
     - None needed. The shifter toggles down to VDDD 0.90 V at sf and 0.84 V at fs, in 2.2 and 2.3 ns.
     - shifter bench in make crossings
   * - D4
     - At ff, 3.6 V and -40 C a pixel dummy might turn on before its switch, and the pixel current is highest there, so the focused code came within 7 codes of full scale.
     - minor, holds
     - None needed for the dummies (total pedestal 1.27 mV there). I_DEINT was raised to 2.125 uA and C_INT to 24 pF, so the focused code reads 237 to 239 in the fast and cold mismatch frames.
     - pixel bench in make crossings; rows fast_cold_ratio, fast_cold_function and fast_cold_focused_code in the napix_macro configuration
   * - D5
     - Two 0 V probes sat inside napix_top.
     - minor
     - The probes moved into the linearity bench, which inserts them into its own copy of the top level.
     - no voltage source in spice/; tests of the probe insertion
   * - D6
     - The integrator-to-comparator offset may exceed its 1 LSB budget.
     - minor
     - The comparator closes its gain stage during auto-zero and stores its trip level, so it flips where OUT returns to its own start level. The offset bench read -0.06 LSB mean and 0.011 LSB sigma over 30 samples at tt (signoff sim, schematic).
     - offset bench, row converter_offset (30 samples at tt); fault comparator_store_cap; macro bench under mismatch
