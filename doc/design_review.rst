Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the specification and the plan, and again later from the plan alone. Each finding below names the case that fails, how serious it is, what was changed, and the bench or test that covers it. A second review's cases (S1 to S5) follow the first review's (R1 to R11), the review of the first landing (D1 to D6) follows them, the review of the specification's landing (E1 to E8) and of the plan beyond the specification (F1 to F4) follow, the review of the 16 by 16 study (G1 to G6), by a reviewer who had only the specification, the study and its decks, follows them, and the review of the landing with fast frames and the drawn bias block, integrator and comparator (J1 to J7) and of the plan for the cost of proof and the last drawn blocks (K1 to K5, and its minor findings) come last. The figures in the failing cases are the reviewers' hand estimates or the study's own figures, not simulations of the reviewers.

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
     - I_DEINT is 2.125 uA (full scale 8.5 uA), so the focused code is 141 at tt at the searched exposure of 59 clocks, with the tile, bias block and integrator extracted, and stays under full scale at fast and cold (CI run of commit 1f9e182). The model computes integer codes through the measured pedestal, offset, converter delay and latency, and reads the transistors' codes at tt and fast_hot and one focused code lower at slow_cold (196 against 197, 0.51% on the ratio); the uniform crossing at fast_hot (7.98 clocks) sits near a code edge.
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
     - A latch and an AND gate at the root of the tree stop the FSM's clock one clock after the outputs reach their power-down levels, and PDN reopens them. The routed FSM then draws 0.81 to 1.07 uA in power-down with CLK running (kit Liberty, gate-level switching). Open at fast_hot, which no Liberty corner holds: the cells' leakage alone exceeds 5 uA there.
     - flow bench, flow.pd_clock_current_ua; fsm bench checks that the core clock stops in power-down; fast_hot open (signoff/pending, powerdown_fast_hot)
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
     - None needed for the dummies (total pedestal 1.27 mV there). I_DEINT was raised to 2.125 uA and C_INT to 24 pF, so the focused code reads 212 in both fast and cold mismatch frames at the exposure searched there, 55 clocks (napix_macro configuration, CI run of commit 1f9e182).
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
   * - E1
     - The model was fitted at exactly the judged spots (16 nA isolated, 1 nA evenly lit, EXP 55) and the row compared integer codes, so 0% showed only that the fit reproduced its calibration, and a drift under 1% could flip a code near an edge.
     - serious
     - The sense run lights isolated pixels at 0.3 to 15 nA and a tile at a spread of 0.5 to 13 nA, at EXP 70, which no judged frame uses. The model bench also times DEINT to CMP in its own two frames, at the exposure searched at the corner, and compares the model's continuous crossings with them. The model was compared once at tt on a Gaussian spot (sigma 1 pixel, 64 nA) that it was never fitted to.
     - model bench, rows model_agreement (codes) and model_crossing_agreement (own, crossings, at most 2%) at every corner; Gaussian record in doc/model.md
   * - E2
     - EXP was fixed at 55 clocks, so the focused drop was 0.566 V at tt, 0.532 V at slow_cold and 0.604 V at fast_hot (tile bench, extracted tile), and 0.562 V in the pixel bench at tt, where the rows are defined at 0.6 V.
     - serious
     - Every bench that claims a 0.6 V drop searches its exposure at the corner, from a short open-shutter run, to the clock nearest 0.60 V, and prints the drop and the exposure. After the change, in the CI run of commit 1f9e182, the pixel and tile benches read 59 clocks and 0.603 and 0.607 V at tt, the tile bench 62 clocks and 0.599 V at slow_cold and 55 clocks and 0.604 V at fast_hot, and the focus bench 59, 63 and 55 clocks and 0.602, 0.604 and 0.600 V.
     - pixel, tile, focus, macro and model benches print exposure_clocks and focused_drop_v, and fail when the drop is more than 0.012 V (one clock) from 0.60 V
   * - E3
     - The model's converter was linear in I_SUM, so its INL was the constant 0.5 - V_OS/V_LSB - t_D/T_CLK and its DNL zero.
     - serious
     - The converter delay is taken at six line currents from 0.2 to 8 uA and interpolated, so the crossing bends as the transistors' does.
     - model bench prints model_error10_lsb, model_error50_lsb and model_error90_lsb, and the linearity bench error10_lsb, error50_lsb and error90_lsb, side by side in doc/model.md
   * - E4
     - The benches fed CLK a sine of 14.8 ns edges while the flow timed the FSM with a buffer's edge, and the FSM's power-down current was added to the analog row only in prose.
     - serious
     - Five clocks were measured on the same frame (design notes, Simulation). The benches now drive CLK with 2.0 ns edges from a sine squared by tanh, which costs what the sine did (137 against 141 s), where a pulse cost 318 s and a receiver of two inverters 550 s. The datasheet states the edge, and the flow times the FSM with a 2.0 ns transition on CLK and reports no transition violation. The 5 uA of power-down is split into 3 uA for the analog part and 2 uA for the FSM.
     - flow bench (slew violations in flow.violations); rows powerdown_current_analog at every corner and powerdown_current_fsm (flow, largest of three Liberty corners)
   * - E5
     - At 3.0 V with bcs capacitors OUT falls to about 0.54 V at full scale, 0.1 V above the de-integration cascode's compliance.
     - estimated serious, holds
     - None needed. The whole-macro focus, linearity and over-range benches run at fast_hot_low and slow_bcs in the crossing table (make crossings on commit 25f7f3b, tile, bias block and integrator extracted). The 90% frame takes OUT to 0.438 and 0.433 V, lower than estimated, and its code is still within 0.60 and 0.17 LSB of the line, because the sink sits at SUM in de-integration. The same run first showed 6.2 LSB from the bench's own current measure, not the circuit (design notes, Benches).
     - make crossings (doc/crossings.md)
   * - E6
     - Figures in the documents were stale: the crossing table predated I_DEINT 2.125 uA and C_INT 24 pF, the fast-and-cold focused code differed between documents, and a steering comment gave an 87 fC LSB.
     - minor
     - The crossing table was rerun with the whole-macro crossings, every figure in the README, datasheet and notes names its run, and the steering comment gives the 106 fC LSB.
     - crossing table and README of the final CI run
   * - E7
     - DEINT steering SLA from SUM to the dump kicks every frozen storage node down by about 6 mV, after the window has closed.
     - minor, no fix needed
     - None for the 8 by 8 macro, because the window has closed and no code moves. A windowed array must switch its tiles only outside an integration window.
     - 16 by 16 study (doc/array16.md, When the window may change)
   * - E8
     - A lit photodiode keeps falling after the freeze and couples about 0.3 LSB into the window at the focused code.
     - minor
     - None while the linearity row keeps its margin.
     - linearity bench at every corner
   * - F1
     - The 16 by 16 plan left out the VRST branch for 1024 reference units and a pedestal sink for each window.
     - serious
     - The study is to size both, with the VRST wake-up on the longer line.
     - 16 by 16 study (doc/array16.md, VRST branch and wake-up, Pedestal sink and dark windows; study decks vrst_wake and window_dark)
   * - F2
     - A clock receiver in every whole-macro frame would raise the CI's CPU by about 1.7 times.
     - medium
     - Each clock was measured on the same frame before choosing (E4). The squared sine straight into the pin costs no more than the sine, so no receiver was added.
     - design notes, clock table; README, CPU of a frame and of the whole CI
   * - F3
     - Own rows first proposed for the drawn bias block and comparator could not move with their layout, because extraction is capacitance only.
     - medium
     - The drawn bias block is judged on I_DEINT 5 us after release with 47 pF on IREF, and the drawn integrator on its phase margin with the line load.
     - napix_bias configuration (row deint_wake) and napix_integrator configuration (row integrator_pm_drawn), extracted, three corners
   * - F4
     - The first matching table did not fit the netlists.
     - medium
     - The bias block is a mirror array and a cascode array of one unit each, every branch whole or in half-width units, the pedestal unit at the centre; the integrator's pair and mirror are fingered alike in schematic and layout.
     - LVS of the napix_bias and napix_integrator configurations; tests/test_bias_map.py checks both maps' symmetry
   * - G1
     - In the 16 by 16 study the three mismatch draws spread the dark 16-tile window by about 0.55 LSB rms, so about a third of parts would read outside 0.5 LSB, and the worst draw reads 1.02 LSB at zero drop, which a tighter pedestal cannot mend.
     - medium
     - Open. The study now proposes a shared chain of about 16 units in with a cascoded 16 to 16 mirror, or sinks about 6 to 7% low with a dark conversion subtracted at a stated rate, neither run.
     - study deck window_mismatch; to be settled on 20 or more draws at every corner and at the supply crossings
   * - G2
     - The study's over-range window was taken at a 0.7 V drop, while the brightest pixel (20 nA for 20 us) takes its node to the photodiode floor, where 256 pixels could put 2.4 to 4.5 mA on the line, which neither the dump switch nor the window switches can carry.
     - medium
     - Open. The study states the hand estimate, and an over-range frame of the whole array must show code 255 and a clean next frame before the switches are sized.
     - doc/array16.md, Full scale and the specification's spots; no run yet
   * - G3
     - The study's CPU estimate of 7 to 8 CPU-minutes a whole-array frame left out the window gating and shifters and the overhead that grows with the nodes, and it gave no figure for the longest run.
     - minor
     - The study now gives 8.5 to 10.5 CPU-minutes a frame and 19 to 23 CPU-minutes for a wake-up run of the array at one corner.
     - doc/array16.md, Simulator cost of a frame; to be measured on one whole-array frame at tt
   * - G4
     - The study's 4 uA VRST branch changes the landed bias block's 1 uA branch without saying so.
     - minor
     - The study now states it as a change of the bias block that needs its own review before the array is built.
     - doc/array16.md, VRST branch and wake-up
   * - G5
     - The VRST deck of the study held every window deselected with its tile on a 1.98 V source, so each dump switch joined that source to the 1.0 V dump and drew current that no budget used.
     - minor
     - Every window in that deck is now selected, so no dump switch conducts; VRST is set by its own branch and was not moved by the slip.
     - study deck vrst_wake (make study)
   * - G6
     - Several study claims rest on decks that do not show them: 20 in place of 30 Reset clocks in the leakage and CPU decks, a dump held by an ideal source although the clamp only sinks, ideal gate drivers, and DC spot ratios in place of frames.
     - minor
     - Each gap is now listed in the study's section on what the runs do not show, with the 1-tile window's ratio from frames estimated at about 4.7.
     - doc/array16.md, What the runs do not show
   * - J1
     - The fast recovery row took both frames at the corner's searched exposure, 55 to 63 clocks, so a fast over-range frame left 79 to 87 clocks of Idle, never the 42 clocks that the datasheet names, which occur only at EXP 100, where the over-range frame also freezes about 1.28 V a pixel and its reset draws about 6.7 pC from VRST.
     - serious
     - The fast bench's recovery run now holds an over-range frame (every pixel at 20 nA) and then the four centre pixels at the level that gives a 0.6 V drop at EXP 100 at the corner, both at EXP 100 with FAST high, so Idle is 42 clocks. The level scales the corner's searched exposure and drop to 100 clocks. The recovery is judged against the focused frame that follows a focused frame at the same exposure in the bench's steady run.
     - fast bench, row fast_recovery, every corner
   * - J2
     - The fast ratio row's uniform and focused runs were the focus bench's decks with FAST high, stopped before FAST could act, so they could only repeat the focus ratio.
     - serious
     - The two single runs are gone. The steady run holds three consecutive 500-clock frames at EXP 100, focused, focused and uniform, and fast_ratio is the second frame's code over the third's, each following a fast frame.
     - fast bench, rows fast_ratio and fast_recovery, every corner; doc/logic.md, Fast frames in the whole macro; datasheet, Frame and timing
   * - J3
     - The landing's CI took 40.0 minutes and 255 CPU-minutes on 8 cores, and would need at least 128 minutes on 2 cores, past the 120 that CI is given.
     - serious
     - The benches other than the wake-up and linearity benches start their first frame after a wake-up count of 40 in their own co-simulated copy of the FSM, adopted once their codes matched the product's count at every corner; the two single fast runs are gone (J2). The CPU and wall time of a clean-clone CI on 8 cores and of one pinned to 2 cores are in the README, and any figure over its aim stands in signoff/pending.
     - README, Simulation time; doc/design_notes.md, Simulation
   * - J4
     - The FSM counted 200 wake-up clocks from the clock that lowers PDA, so READY came 203 clocks, 10.15 us, after PDN fell at the pin.
     - minor
     - The wake-up count is 196 (the parameter WAKE_CLOCKS), so READY and the first Reset phase come on the 199th rising edge after PDN falls, at most 9.95 us, with one clock kept for an edge inside a setup window, and on the 197th after RST_N rises.
     - FSM bench (READY against PDN at the pin after power-down and after RST_N, at six phases of the edge); reset test; flow; wakeup bench at every corner
   * - J5
     - The comparator's delay row used a ramp of 4.427 mV a clock at every corner, about 4.0 mV at slow_cold, and its 50 ns bound is not the condition that the FSM's fixed latency of three clocks needs.
     - minor
     - The comparator's bench takes the ramp from the corner's I_DEINT and C_INT (4.42, 4.01 and 4.91 mV a clock at tt, slow_cold and fast_hot). The datasheet states that the latency of three clocks is exact while the converter's whole delay is under one clock less the first synchroniser stage's setup, and that near code 0, where the whole converter's delay at 0.2 uA is about 65 to 69 ns, codes read one high.
     - napix_comparator configuration, row comparator_delay, every corner; datasheet, The code
   * - J6
     - The crossing table came from a commit before the drawn comparator, and the comparator's delay, the converter offset and the bias block's wake-up had never run at the crossings.
     - minor
     - make crossings was rerun on commit 99177ff with those three benches added, the tile, bias block, integrator and comparator extracted; every judged row was met at every crossing.
     - crossings/table.md; doc/crossings.md
   * - J7
     - The frame cost was stated for a 545-clock run from power-up to the focused code, not for a 1000-clock frame, and the 16 by 16 study's whole-array estimate inherited the factor of about 1.8.
     - minor
     - The README states the cost per clock and per run, and the study's estimate of a whole-array frame and of its wake-up run is corrected by the same factor.
     - README, Simulation time; doc/array16.md, Simulator cost of a frame
   * - K1
     - The levers first listed could not bring the CI to its aim; the largest cost, 240 of a 545-clock run's clocks spent in the reset hold and the wake-up, stayed untouched.
     - serious
     - The aim is 180 CPU-minutes, 30 minutes on 8 cores and a pinned 2-core run within 100 minutes. The early wake-up count of J3 was measured on the same frames before it was adopted, with its iterations and codes, and judged by iterations, not by seconds.
     - doc/design_notes.md, Simulation; README, Simulation time
   * - K2
     - The 16 by 16 array's whole-array frames (the study's estimate, low by a factor of about 1.8) at three corners would cost 108 to 132 CPU-minutes on top of the macro's CI, which a 2-core machine cannot finish.
     - serious
     - Open. The study's estimate is corrected (14 to 23 CPU-minutes a 1000-clock frame, 25 to 41 for a wake-up run). One whole-array frame is to be measured at tt before the array is built, with its own rows at tt in CI and its corner runs as a make target.
     - doc/array16.md, Simulator cost of a frame; no whole-array run yet
   * - K3
     - The simulated top holds the co-simulated FSM, its bridges and output resistors, so a drawn top cannot match it in LVS, and an extracted FSM in transistors would make a frame 5 to 11 times dearer.
     - serious
     - Open. The drawn top, its LVS source with the flow's gate-level FSM, the LEF and the top's configuration with its power-down row on a short bench are not built yet.
     - none yet; listed in signoff/pending (macro_top)
   * - K4
     - The model's transfer sweep stopped at a 0.7 V drop and its sense equation had no photodiode floor, so at EXP 400 every pixel above 2.6 to 2.9 nA, the over-range frames and the focused spot above EXP 64 to 73 were outside it, and a behavioural view built on it could give no code there.
     - serious
     - The sweep runs to 3.3 V and is cut at the first drop at or past VRST, where the photodiode's cathode reaches 0 V, and the signal and drop of every pixel stop at that floor. The behavioural view (rtl/napix_view.sv) holds the real FSM and the model's equations at tt, with parameters written by model/write_view.py, and its Icarus bench compares it with the model and with the transistor codes of the focus, over-range and fast benches of the CI run of commit 8528ad1.
     - model tests (tests/test_model.py); view bench, own row view_bench; doc/model.md, Photodiode floor
   * - K5
     - A coupling to SUM puts in and takes out the same charge as the window opens and closes, so neither the steering block's nor the VCM divider's first proposed rows could move with their drawings.
     - serious
     - The steering block's own row is the charge that SUM gives up at the DEINT edge beyond the sink's settled current, with OUT at its full-scale level and the bias block's sink, on the extracted block. The divider's row, the settling of VCM, says plainly that it repeats the schematic. The shifters' rows are the difference of the two INT edges' delays (up) and the delay of CMP (down) into their real loads. The steering block's estimated loads moved to the converter and top netlists.
     - napix_steer, napix_vref, napix_shift_up and napix_shift_down configurations, every corner
   * - K minor
     - The top's straps must meet the FSM's pins; the wake-up count must be at most 197 clocks with READY checked against PDN at the pin; the shifter's row must be the difference of the two window edges into the INT lines' load; the steering block's estimated loads are wiring between blocks; the array's switch and sink sizes depend on G1 and G2.
     - minor
     - The wake-up count is 196 and the FSM bench checks READY at the pin (J4). The up shifter's own row is the difference of the two INT edges' delays into the INT lines' load. The steering block's estimated loads moved to the converter and top netlists. The FSM's fixed die and pin places wait for the drawn top, and the array's sizes stay open with G1 and G2.
     - FSM bench; napix_shift_up configuration; spice/napix_top.spice and spice/napix_converter.spice; the rest open (signoff/pending, macro_top)
