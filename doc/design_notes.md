# Design notes

Each note is a design failure met while building Napix, with its cause and the fix. Figures come from schematic runs at the corner named.

## Pixel

**Dummy switches made the pedestal worse with real drivers.** With ideal complementary edges the half-size dummies held the pedestal near 1 mV, but driven by the level shifters the storage node rose by 7 to 11 mV over reset and freeze (pixel bench, tt to fast_hot). The shifter's complementary output turns the dummy on a fraction of a nanosecond before the switch turns off, so the dummy takes its charge from VRST or the photodiode instead of from the storage node. Each tile now drives its dummies from the switch line through three inverters, so a dummy turns on only after its switch is off, and the dummies were resized to 0.3 um. The total pedestal is now 0.96, -0.10 and 2.2 mV at tt, slow_cold and fast_hot.

**M4 sized by simulation, not by the inversion-coefficient estimate.** A DC sweep of one M4 against its reference units at the three corners (a scratch deck, not kept) gave a focused-to-uniform current ratio of 13.6 to 14.7 for W/L = 0.5/2 um, with the focused sum between 3.2 and 6.4 uA. Narrower or longer devices lowered the ratio to 7 (0.3/4 um), wider ones gave a focused sum above full scale at slow_cold. The de-integration current was raised from the plan's 1.5 uA to 1.75 uA (full scale 7 uA), so the focused sum stays under 91% of full scale at slow_cold.

## Converter

The figures in this section and the next come from runs of each block alone at the three corners, in scratch decks that are not kept in the repository, except where a bench is named.

**C_INT raised from 15 to 20 pF.** With 7 uA full scale, 15 pF would swing OUT by 1.49 V and take it to 0.3 V at slow_cold, below the de-integration sink's compliance. At 20 pF the swing is 1.12 V and one LSB is 4.4 mV.

**Comparator drew 50 to 240 uA while idling.** During auto-zero and Idle the comparator's input sits within a fraction of a millivolt of its threshold, so its output inverters stayed half switched. A latching second stage with about 0.65 mV of hysteresis and a current-limited level-restore stage bound it to 27 uA.

**Comparator delay was 46 to 59 ns.** Long PMOS loads made the preamplifier slow. L = 1 um loads, a smaller second stage and a low-threshold restore stage give 35 to 37 ns.

**Integrator settled in 197 ns at fast_hot.** Its unity-gain frequency was 4 MHz. A wider input pair and output driver and a 1.95 pF compensation capacitor give about 7 MHz and 71 to 93 ns.

**Phase margin fell to 60 degrees under a heavy sink.** With a 20 uA class-A sink and 7 uA coming into OUT, the output driver lost transconductance at fast_hot. A 25 uA sink gives 70.5 degrees in that state.

**The focused code came within 7 codes of full scale at fast and cold.** At ff, 3.6 V and -40 C the pixel carries 1.68 uA at a 0.6 V drop against 1.10 uA at tt, and the focus bench read 248 for the focused spot with I_DEINT at 1.75 uA, so mismatch could clip it. I_DEINT is now 8.5 units of the bias mirror (2.125 uA, a half-width unit added to 8) and C_INT 24 pF, which keeps the swing at full scale near 1.4 V. The mismatch frames at fast and cold then read 237 to 239 (macro bench, three samples, signoff sim, schematic tile), and the focus bench at tt reads 10, 24 and 121 on the extracted tile.

**The converter offset was the difference of two amplifiers' offsets.** The start level of a conversion is VCM plus the integrator's offset, and the comparator flipped at VCM plus its own, about 2 LSB at 3 sigma by estimate. The comparator now closes its gain stage during auto-zero and stores its trip level on REF, so it flips where OUT comes back to its own start level. Its input pair shrank to 5/1 um because the gain stage divides its offset. The offset bench reads -0.06 LSB mean and 0.011 LSB sigma over 30 samples at tt (signoff sim, schematic).

**The drawn sink node added a gain error of 0.7%.** With the bias block extracted, the converter deck's delay falls by 10.7 ns for each microampere of line current at tt (65.2 ns at 0.2 uA, -20.0 ns at 8 uA, model bench of the CI run of commit fd2eb18), where the schematic's fell by 1.9 ns. Outside De-integrate the sink flows into OUT, so its node follows OUT down through the window, and at the DEINT edge SUM takes back the charge of the node's capacitance, about 0.17 pF, from OUT's level to VCM. That charge is C_node / C_INT = 0.7% of the integrated charge, 1.9 clocks at 8 uA. The linearity row holds (at most 1.17 LSB over the corners in that run), but the model's 256-code INL, which follows the converter delay, rises to 1.44 LSB at fast_hot against the stretch goal of 1 LSB. Most of the node's capacitance was wiring inside the bias block: its extracted netlist gave 136 fF from IDEINT to other nets, 64 fF of it to the PMOS mirror gate PBG, 24 fF to the tail node NT and 21 fF to VRST, whose Metal2 tracks ran beside IDEINT's at 0.3 um in every row of the cascode array. The layout now leaves an empty track on each side of the sink's track and an empty place beside its Metal3 trunk, for 6 um more height, and IDEINT's wiring fell to 59 fF (napix_bias configuration, extracted). With that layout the model's INL read 0.73, 0.84 and 0.59 LSB at tt, slow_cold and fast_hot in the CI run of commit 1f9e182, where it had read 1.09, 0.77 and 1.44 LSB in the CI run of commit f8f377c, and the converter delay now falls by about 1.0 clock from 0.2 to 8 uA at tt. The linearity row moved from 0.66, 1.04 and 1.45 LSB to 0.92, 1.27 and 0.98 LSB in the same two runs; its codes now sit above the line at all three points at every corner, where the 90% point had been below it. Steering the sink outside De-integrate onto a node held at VCM would remove the rest, but needs a second VCM driver and was not tried.

**The comparator delay bench used one ramp at every corner.** A source ramp of 4.427 mV a clock stood for OUT, while the macro's ramp is I_DEINT / C_INT: 4.01 mV a clock at slow_cold with wcs capacitors and 4.91 mV at fast_hot with bcs. The deck now reads the bias block's sink current on a 10 uA reference and the capacitance of four 6 pF cap_cmim units at the corner (op, ac, alterparam and reset), and ramps OUT at their ratio. The delay moved little, from 46.59, 47.76 and 45.28 ns on the fixed ramp to 46.62, 47.72 and 44.86 ns on the corner's own (napix_comparator configuration, extracted comparator), for about 4 s more analysis a corner at the same iterations.

## References and shifters

**IREF took the host's whole reference in power-down.** The bias block clamped IREF to VSS while PDN was high, so a host reference from VDDA kept delivering its 10 uA through the macro. With the bench reference made a PMOS mirror on VDDA and the current into IREF counted, the power-down current was 10.02 uA at tt and slow_cold against the 5 uA limit (wakeup deck stopped at the end of power-down, old bias, schematic). The old bench fed IREF from an ideal source with 100 Mohm and counted VDDA and VDDD only, so it read 0.008 to 0.023 uA. IREF now enters through a series NMOS switch (XMSI) that opens in power-down, and the mirror gate, the cascode bias and the PMOS gates inside are clamped, so the pin takes only leakage and rests at the host's compliance. On release the host's cable capacitance must discharge into the mirror. The pin therefore drives the mirror gate directly, and the 0.31 V cascode bias comes from a branch of its own (XMK, XMPK, XMPKO, 248 kohm and XMKD) fed by an uncascoded copy, so the bias cannot rest at zero. With 47 pF on IREF, a bias-block run (scratch deck, not kept) had the de-integration current within 0.02, 0.01 and 0.06% of its final value 5 us after release at tt, slow_cold and fast_hot, where 0.5 LSB at full scale is 0.2%. The wakeup bench now reads 0.00098 and 0.00081 uA in power-down and a wake-up error of 1 and 0 LSB at tt and slow_cold (schematic), with the pin at rest within 0.02 V of VDDA before release.

**VCM divider drew 12.9 uA at fast_hot.** rhigh loses about a quarter of its resistance at bcs and 105 C. 100 kOhm units bring it to 11.1 uA, and slow_cold still settles in 3.6 us.

## Benches

**The linearity bench's top point clipped at 255.** The photocurrents were first set from a DC sweep of one tile, whose storage nodes were forced through the open shutters. In the whole macro the three points then landed at 11, 56 and 100 to 102% of full scale, so the top code read 255 and the error reached 3.4 LSB at tt and 5.5 LSB at fast_hot (sign-off run on a clean clone). A short exposure of the whole array with the bias block, the shifters and the integrator holding the line gave 7.01 uA where the frame gave 7.05 uA, so the bench now refines each photocurrent on that exposure by secant steps until the summing-line current is within 1.5% of its target, before it runs the frames.

**The wakeup bench released PDN before IREF had come to rest.** A host mirror charges the 47 pF cable by only 0.21 V/us. In a first run that kept the bench's release at 5 us, IREF had reached only 1.67 V when the power-down current was taken, and the cable's charging current made the figure 10.01 uA at tt (schematic). The bench now holds power-down for 18 us and takes the current over its last 2 us. It subtracts the host's whole draw from VDDA and adds back the current into IREF, so neither the host's diode nor the cable is counted.

**The linearity frames took 24 minutes of wall time.** The dark frame and the three points ran as one four-frame deck of 4200 clocks (`signoff sim` at tt, beside other runs). They now run as four single-frame runs side by side, each from power-up to two clocks after its strobe, as the focus spots do, and the same `signoff sim` took 8 minutes with the same codes (0, 27, 129 and 231).

**The exposure search of the command benches ran without the kit.** The focus and macro benches build the pixel bench's deck to search their exposure, and the template adds the header and the netlist only for decks that include them. The pixel deck gets them from signoff itself, so the first search deck had no models and stopped at its first device. The search now adds both includes after the deck's title line.

**The exposure found in the first run was lost at the second.** The pixel and tile benches run an open-shutter pass, take the clock at which the focused node crosses 0.6 V, and rerun at that exposure. The clock was a vector of the first run's plot, so after `reset` the measures of the rerun read a vector that no longer existed. The clock is now kept in a shell variable (`set clocks`) and read back in the constants plot.

**The linearity bench read 6.2 LSB at two crossings with the drawn bias block.** `make crossings` on commit e8595e3 (tile, bias block and integrator extracted) gave 6.22 LSB at fast_hot_low and 6.05 LSB at slow_bcs against the limit of 4, and a `signoff sim` of the linearity bench at the locked slow_cold corner read 5.21 LSB, while the codes sat within 0.6 LSB of the line drawn with the dark frame's sink current (228 against 228.6 and 234 against 234.2 at 90%, and at most 1.04 LSB at slow_cold). Each frame's ideal code used the sink's current taken in its own integration window, where the sink flows into OUT, and OUT ramps down there by up to 1 V. The drawn sink node carries about 0.17 pF (wiring, drains and the steering switches), whose displacement current at the ramp gave back 0.3, 1.3 and 2.5% of the current at 10, 50 and 90% (frame window currents 2.117, 2.095 and 2.072 uA against 2.123 uA dark, fast_hot_low), in step with each frame's slope. With the schematic's 20 fF estimate the same measure had read 0.21% low. In de-integration SUM holds the sink at VCM, so that current never reaches the code. The bench now draws every frame's line with the dark frame's sink current, where OUT stays at VCM, and records each frame's window current beside it (tests in tests/test_frames.py). The charge that the node takes from SUM when DEINT moves it from OUT to VCM stays in the codes.

**The steering charge deck measured nothing.** It held .tran in the netlist and run in .control, so ngspice -b ran the transient twice, and the second pass failed every .meas parameter line. The transient and the measures now sit in .control only, and the window starts where DEINT crosses half VDDD.

**The offset row judges nothing in a nominal run.** The converter offset row needs 30 mismatch samples, and a `signoff sim --samples 0` run judges no row, so the crossing table first showed the offset bench as a failed run. The crossing configuration has its own nominal row on the same figure.

**The fast recovery frame first missed its 0.6 V drop.** The fast frames run at EXP 100, and the focused level was first scaled from the exposure search's 16 nA with the exposure counted from the reset's release, nine clocks into Isolate. At tt that gave 8.75 nA and a drop of 0.558 V (fast bench, `signoff sim` at tt). The drop grows with the exposure counted from the start of Isolate, as the search counts it, and the level scaled that way (9.39 nA at tt) gave 0.599 V at every corner.

## Logic

**The FSM drew 9.7 uA in power-down.** The first clock gate stopped only the core registers, while the PDN synchroniser, the gate's latch and eight clock-tree buffers on the free-running clock kept toggling, 11.7 uW at typical (OpenSTA on a gate-level run of the routed netlist). The synchroniser now sits behind the gate, PDN falling reopens the gate without a clock, and the clock tree is built only behind the gate. The FSM then draws 0.81 uA at typical and 1.07 uA with the slow Liberty (flow bench).

**The clock-tree root drove 16 buffers against a fanout limit of 8.** With a 100 um buffer distance on the 167 um block the tree builder placed no intermediate buffers. A 20 um distance gives 31 buffers and no fanout violation.

**READY came 10.15 us after PDN fell.** The Wake phase counted 200 clocks from the clock that lowers PDA, three register stages after PDN at the pin, so READY rose on the 203rd edge. The count is now 196, a parameter of the FSM, so READY rises on the 199th edge, at most 9.95 us after PDN falls. One clock is left for a PDN edge inside the setup window of the first synchroniser stage or of the clock gate's latch. The FSM testbench times READY from the pins at six release phases; with the count of 200 it counts 74 failures.

## Model

**The model's pedestal came from dark pixels beside lit ones.** A lit neighbour pulls a dark storage node down by 0.2 to 0.3% of its own signal (1.2 to 1.6 mV beside a 0.6 V drop), so the first model read the pedestal low. The sense run now takes each place's pedestal from a dark tile and the neighbour coupling from an evenly lit tile.

**The model's uniform current was 1.8% low at tt.** In a frame every storage node starts 0.40 mV below the settled VRST (2.72267 V against 2.72307 V in DC), because the Isolate phase does not fully recover the photocurrent's pull on VRST. The model now carries this droop in proportion to the spot's total photocurrent, measured in the sense run. The model's summing-line current is then 0.3 to 0.6% below the transistors' (scratch decks with probes, tt and fast_hot), a residual whose cause was not found.

**The sense run found no storage node in the extracted tile.** The extracted tile is flat, so a storage node is xp0_s where the schematic has xp0.s. The model bench and the linearity bench read the tile and probe whichever name it has.

**The noise decks gave no spectrum.** The input source had no AC value, and a second .noise wrote to another plot. The source now has `ac 1`, and the record writes each spectrum and clears the plots after each point.

**The model's crossings ran 0.2 clocks late once the bias block was extracted.** In the CI run of commit fd2eb18 the model read the uniform spot 0.18, 0.21 and 0.26 clocks later than the transistors at tt, slow_cold and fast_hot, where it had been within 0.04 clocks with the schematic bias block, and at fast_hot the uniform code fell on the other side of a code edge (model 8, transistors 7), so model_agreement read 12.5% and model_crossing_agreement 3.27%. The converter deck held the pedestal sink at VCM off the line, while in the macro it draws from the line, and the drawn bias block couples that node to the de-integration sink's. A scratch run of the fast_hot converter deck at the frame's 229.9 nA (not kept) gave 402.3 ns with the sink held off the line and 393.62 ns with the sink on the line, against 393.59 ns in the whole-macro frame. The deck now puts the sink on the line and gives the line its current back through a current-controlled source, so the line still carries the set current net.

## Layout

**The bias block's odd branches were not centred.** The first mirror map gave the cascode-bias copy (XMK) and its diode (XMKD) five units each and paired them with each other across the centre, so neither branch had its centroid on the array's centre. Each is now four units and two half-width units placed point-symmetrically (w = 1 um, m = 2 beside the 2 um units). Every current at the block's pins stayed the same to four digits, and the cascode bias moved by 2 to 7 mV (`signoff sim signoff/napix_bias.toml bias_wake` at the three corners, extracted and schematic).

**The bias block's rows had uneven heights.** Each mirror row took the height of its own wiring tracks, so the map's point symmetry did not hold on the drawn block. Every mirror row now has the same height, which costs about 12 um. Measured from the placed devices, every branch's centroid is on the array's centre in x, and within 0.15 um in y except I_DEINT, whose half unit puts it 0.44 um off. The pedestal unit holds the centre, not the half unit of I_DEINT, because two half-width units carry about 2% less than one whole unit, which would move I_DEINT from 2.125 to about 2.120 uA.

**The integrator bench found no operating point at fast_hot.** With `method=gear reltol=1e-4`, the first options of the integrator's own configuration, gmin stepping, source stepping and the transient start all ended in NaN at the bias node, on the schematic as well as on the extracted block. The configuration now uses the whole macro's solver settings (gear, reltol 1e-3, rshunt 1e13, KLU, xtrtol 7), with which the extracted block converges at every corner and reads the same 76.2 degrees at fast_hot.

**The planted Miller fault went uncaught once the integrator was drawn.** The fault entered the integrator's Miller capacitor at a tenth in the schematic, but the sign-off configuration simulates the integrator from its extracted layout, so in the CI run of commit fd2eb18 the phase-margin row did not move. The fault now draws the capacitor at a tenth (11.4 um square for 36 um) in the integrator's drawing script and rebuilds the layout; on a patched copy the integrator bench read 7.4 degrees at tt (`signoff sim`, extracted integrator).

**The drawn comparator first missed its delay and moved its trip level.** The first drawing ran every net along full rows to trunks beside them. Its extracted delay from OUT crossing the trip level to CMP was 86 ns at tt, against 44.5 ns on the schematic and the one-clock limit of 50 ns, and its trip level moved by -4.0 mV (0.9 LSB). The shift came from 2.5 fF between AZL and G, which kicks G when auto-zero opens. Removing the capacitance of one node at a time showed that Y, the gain stage's output, set most of the delay, 13 ns for its 13.6 fF of wiring. The latch and its output stage now sit in a well of their own, the input pair faces the gain stage across the upper well's edge with Y on a short Metal3 spine between the pair's middle fingers, each fast net takes the track nearest its devices, and empty tracks separate G from AZL and Z, D, ZB and OUT from each other. Y now carries 5.8 fF and AZL to G 0.1 fF, and the extracted delay is 46.6 ns at tt with the trip level 0.17 mV below the auto-zero level (napix_comparator configuration, CI run of commit 2b427b8).

**The study's per-tile pedestal sink first left the dark 16-tile window at -0.45 LSB.** In the 16 by 16 study a single quarter-width unit for each tile's pedestal sank 14 to 18% too little, and four units in series 1.3 to 1.5% too much, so a dark window of 16 tiles read -0.40 to -0.48 LSB. The study now puts one whole unit in each tile on a gate line at a quarter of the unit density, which holds the nominal dark window within 0.28 LSB (study decks window_dark, doc/array16.md). The 16-tile window still reads 0.91 and -0.85 LSB at the slow_cold and fast_hot mean pedestals, and is left open in the study.

**Two planted layout faults failed to build side by side.** In the CI run of commit 8323ad7 the napix configuration's fault check built the Miller-capacitor fault (make layout-integrator) and the comparator's storage-capacitor fault (make layout-comparator) at once, and the first stopped on import with "No such file or directory: '/tmp/via_stack_code_pre.py'", so signoff counted the fault as not caught. The kit's PCell library writes that file under the temporary folder while it loads and deletes it afterwards, so two drawings that start together remove each other's file. Every layout target now runs its script with a temporary folder of its own under build/draw, and four parallel builds of all four drawings (make -j4) ran without error and drew the same layouts as a serial build (KLayout's layout comparison; the GDS files differ only in their time stamps).

## Simulation

**Whole-macro operating point did not converge.** Every gmin and source stepping failed, and the transient fallback stopped with 'timestep too small'. A shunt of 1e13 ohm on every node (`rshunt`) let dynamic gmin stepping converge at tt, but the operating point still failed at fast_hot. The whole-macro benches now ramp VDDA, VDDD and the reference from zero over 1 us and start the transient with `uic`, so no operating point is solved, and the FSM's reset is released at 2 us. The shunt stays: it leaks 0.2 pA from a 2 V storage node, about 0.1 mV over a frame.

**A whole-macro frame took over 20 minutes.** With a pulse clock every edge is a breakpoint, after which ngspice restarts with tiny steps, so a frame took about 70 timepoints a clock, and XSPICE lowers trtol to 1 for the whole circuit. The benches now feed the logic a 20 MHz sine through 1 kOhm, as from a crystal oscillator, which has no breakpoints; `set xtrtol=7` keeps the usual truncation tolerance and KLU solves the matrix. The four reference units of a pixel are one kit device with m=4 (192 fewer PSP instances). A frame now takes about 8 minutes of one core at tt (focus bench at tt in the CI run, see the README).

**A frame still cost 3 to 4 CPU-minutes with the sine clock.** Runs of the focused spot from power-up to its first code (29 us, 580 clocks, tt, scratch decks of the focus bench, ngspice `rusage all`, one thread) showed 97 Newton iterations a clock, 25 accepted and 11 rejected time points a clock in every phase, wake-up included, with steps near 2 ns. The truncation error of the sine on the clock pin set that step, not the macro. Each attempt is listed with its iterations for the 580 clocks and its code (163 as landed):

| Attempt | Iterations | CPU s | Code |
|---|---|---|---|
| as landed (gear, reltol 1e-4) | 56,437 | 227 | 163 |
| step capped at 5 ns | 27,666 | 139 | 164 |
| step capped at 5 ns, reltol 1e-3 | 22,544 | 107 | 163 |
| step capped at 5 ns, reltol 1e-3, trap | 22,266 | 83 | 163 |
| step capped at 6.25 ns, reltol 1e-3 | 20,512 | 79 | 164 |
| step capped at 10 ns, reltol 1e-3 | 17,725 | 82 | 165 |
| 5 ns, reltol 1e-3, two CMOS inverters ahead of the clock bridge (wake-up only) | 15,640 against 8,774 | 80 against 46 | |

The cap at a tenth of the clock keeps every step at exactly 5 ns, in phase with the clock, so each edge reaches the logic with the same delay. With the cap and reltol 1e-3 about 3.4 iterations a time point remain: a clock held still gave 2.4, a clock that moved without crossing the threshold 2.9, so each clock edge costs the event bridge about 2 iterations. The bridges' delays, the co-simulator's delay and the device bypass option changed nothing. The benches keep gear, reltol 1e-3 and the 5 ns cap, which gives about 39 iterations and 2.5 to 3 CPU-minutes for a 1000-clock frame, so the frame target of 2 CPU-minutes is missed. The focus and over-range benches were therefore cut into single-frame runs side by side that each stop two clocks after their strobe, which removes the idle rest of every frame but the first. Comparison at tt (signoff sim, schematic): focus codes 12, 32 and 163 and 0.268 mW as landed and after, wakeup codes 142 and 142 before and after the cap. The focus bench took 615 CPU-s and 10 minutes with the cap as one three-frame run, and 297 CPU-s and 2 minutes as three single-frame runs.

**A device with m= keeps the mismatch of its copies in parallel.** The kit's mismatch wrappers sg13_hv_nmos and sg13_hv_pmos draw one threshold shift (delvto) and one mobility factor (factuo) for each instance, and the m copies of an instance share that draw. The sigma of both draws is divided by sqrt(m W L), with W and L in um (sg13g2_hv_nmos_delvto_mm is 7 mV um and sg13g2_hv_pmos_delvto_mm 4.5 mV um, and the factuo sigmas are 0.5% and 0.4% um), so an instance with m copies has the spread of m independent devices in parallel. A scratch deck (not kept) with 200 instances each of a 2/2 um NMOS at 1 V gate and drain, at tt with mismatch, gave a current sigma of 1.95% at m=1 and 0.95% at m=4. The ratio of two mirror instances (the 8.5 de-integration units against the reference units) and the spread of VRST from each pixel's m=4 reference units are therefore right in a mismatch run. What a run does not show is the spread between the copies of one instance, which no circuit here can see because the copies share every terminal. The wrappers also draw W and L once for each instance, with a sigma of 3 nm (sg13g2_hv_nmos_dw_mm and dl_mm), not divided by m, so an m= instance gets sqrt(m) times the W and L spread of its copies in parallel. That is at most 0.6% of current for a 0.5 um wide device and is pessimistic. The kit's mismatch is random and area-scaled only, so a run shows no gradient and gives no credit to the pixel pair's common-centroid placement. cap_cmim draws 1% over sqrt(W L) for each instance, and the rppd and rhigh wrappers draw their sheet resistance, W and L for each instance.

**A mismatch frame failed on a message from the co-simulator.** One of six runs at tt stopped with "Error: time reversal (1.6525843e-05->1.652582165e-05) in Icarus Shim VPI!". ngspice had rejected a time point after the logic had advanced to it, so the logic went on 22 ps ahead of the analog part. The shim only reports this and carries on, and the frame's code was complete. The bench runner now passes such a report where the logic is less than 1 ns ahead and fails every other error as before (tests in tests/test_frames.py).

**The extracted tile and a crowded machine raised the cost of a frame.** The extracted tile holds each pixel's four reference units as separate devices, 192 more PSP instances in the macro, and the focused frame at tt took 152 s of analysis time against 118 s with the tile's schematic (one thread, quiet machine, same iterations). In the first CI run with every bench, the sign-off ran several benches at once, each with its frames side by side, so far more ngspice processes than cores shared the machine, and the same focus frames took about 386 s each. That CI run took 31 minutes and 213 CPU-minutes. The bench runner now holds one of as many lock files as there are cores for each run, so no more whole-macro runs than cores run at once.

**A clock with real edges cost up to four times a frame.** The focused frame at tt (lit4 deck of the focus bench, extracted tile, schematic bias and integrator, `rusage all`, one thread, beside five other runs) was run with each clock that the flow's 2.51 ns transition limit allows, against the 20 MHz sine of 14.8 ns edges through 1 kOhm into 50 fF. Every run read code 141 and a focused drop of 0.602 V.

| Clock at the pin | Edge, 10 to 90% (ns) | Iterations | Analysis s |
|---|---|---|---|
| sine through 1 kOhm into 50 fF, as before | 14.8 | 26,583 | 141 |
| pulse source, through 1 kOhm into 50 fF | 2.0 | 56,101 | 318 |
| sine, then two core inverters on VDDD | not measured (the measure took edges of two clocks) | 97,883 | 550 |
| sine squared by tanh, through 1 kOhm into 50 fF | 3.3 | 69,216 | 398 |
| sine squared by tanh, straight into the pin | 2.0 at the source, 4.1 between the sampled points | 23,293 | 137 |

A pulse source sets a breakpoint at every corner of its edges, and the 50 fF capacitor that follows a fast edge forces short steps through it. The receiver adds both the fast edge and four devices that switch every clock. The squared sine sets no breakpoints, and straight into the pin nothing analog sees its edge, so the 5 ns step samples it and the bridge to the logic takes each edge at the first step past VDDD/2, as it did with the sine. The benches now use that source, the datasheet states a 2.0 ns edge, and the FSM flow times the logic with a 2.0 ns transition on CLK.

**The wake-up bench failed on the co-simulator's message with the squared clock.** With the 2.0 ns tanh clock the wake-up deck stopped at tt with "Error: time reversal (8.4625521e-05->8.462546229e-05) in Icarus Shim VPI!", a step taken back by 59 ps. Signoff's plain deck benches fail on any error line, and the frame runner's allowance for a step taken back by under 1 ns did not apply because the bench was a plain deck. The wake-up bench now runs through the frame runner (`python3 tb/frames.py wakeup`), with the same deck and the same allowance as the other whole-macro benches.

**A focus frame stopped during the supply ramp.** In the CI run of commit fd2eb18 the 16-pixel frame of the focus bench at tt stopped at 0.26 us with "Timestep too small ... trouble with node irefd", while the other two frames ran. The bench's ideal 10 uA sink was ramped with VDDA from zero, so below about 1 V of VDDA it asked the host's PMOS mirror for more than the mirror could carry and drove the mirror's gate node far below ground. The frame bench then held the sink at zero until VDDA was up at 1 us and ramped it to 10 uA by 1.2 us, as a host's reference comes up with its own supply. In the next CI run (commit b0fc5d7) a mismatch frame of the macro bench at fast_cold stopped the same way at 0.24 us, with no current in the sink, so the mirror's gate node itself was too weakly held while VDDA rose. Both decks, rerun on their own, failed again at the same point, and passed the ramp with 1 pF from that node to ground, a host's decoupling of its mirror gate (scratch runs, not kept). The frame bench keeps the late ramp and adds the 1 pF. The CI run after that (commit a3fa443) stopped the dark frame of the linearity bench at tt at 0.49 us, "Timestep too small ... cause unrecorded", with every other row met; that deck, rerun on its own, failed again at the same point and passed with the supplies ramped over 1.5 us in place of 1 us (scratch runs, not kept). A frame in one of about 45 in a CI run stopping in the ramp is the chaos of stepping 2,000 devices on from zero, not a property of the macro, whose start-up the startup and wake-up benches judge. The bench runner therefore runs a deck once more on the 1.5 us ramp when its run stops on a failed step before the reset release at 2 us, so the frame that follows is the same; a failure after the release, a second failure or any other error fails as before (tests in tests/test_frames.py). The first log is kept beside the second as NAME.first_ramp.log.

**The steering block's clamp tie broke M1.a.** The clamp's DUMP column was extended up to meet its well tie and stuck out 0.05 um past the tie's Metal1, a sliver under the 0.16 um width. A narrower extension moved the sliver to the column's foot. The tie is now placed so that its Metal1 edge lines up with the column.

**The down shifter's gate vias first broke V1.a.** In each column the NMOS (L 0.45 um) and the PMOS (L 0.4 um) met their shared gate track at gate centres 25 nm apart, so their two Via1 cuts merged into one shape that is not a via. Each column now centres both gates on one line, and they share one cut.

**The divider's top drop first broke M2.d.** Its Via1 and Via2 pads stood alone on Metal2 at 0.29 um square (0.084 um^2 against the least area of 0.144 um^2). They are now 0.4 um pads.

**Two fifths of a whole-macro run were the reset hold and the wake-up.** A run from power-up to the focused code spent the 2 us reset hold and 200 wake-up clocks, 240 of its 545 clocks, before the first Reset phase, about 42 to 45 Newton iterations a clock like every other phase. The benches that judge frames, not the wake-up, now co-simulate their own copy of the FSM built with a wake-up count of 40 (the Makefile's EARLY_WAKE_CLOCKS, build/napix_fsm_cosim_early.vvp), which the frame runner puts into its copy of the top level; the product's RTL, the FSM bench, the reset test, the flow, the wake-up bench and the linearity bench keep the product's count. The frames were compared with both counts before the short count was adopted (`signoff sim` of each bench on a scratch copy, `rusage all`, one thread each):

| Bench, commit, extracted blocks | Corners | Codes, short count | Codes, product count | Iterations, short against product count |
|---|---|---|---|---|
| focus, 4c16220, tile, bias, integrator, comparator | tt, slow_cold, fast_hot | 11/28/141, 15/41/196, 8/18/96 | the same | at tt 13,284 against 18,823 (uniform), 13,720 against 19,353 (16 pixels), 17,508 against 23,155 (focused); 359 against 605 s of analysis for the three frames |
| fast, overrange, model frames, macro samples, da20739, all eight blocks | tt, slow_cold, fast_hot, and the macro's tt and fast_cold | every code | the same | 0.68 to 0.79 of the product count's (model, macro), 0.78 to 0.85 (overrange), 0.87 to 0.91 (fast) |
| linearity, 4c16220, tile, bias, integrator, comparator | tt | 0/27/129/232, error 1.01 LSB | 0/26/129/229, error 0.92 LSB | |

The focused frame of the focus bench with all eight blocks extracted read the same codes with 12,773, 13,250 and 17,454 iterations at tt, so the four drawn blocks added by this change cost no more iterations than their schematics. Rerun side by side on two quiet cores from the decks of the CI run of commit 8528ad1, the focused frame took 17,454 iterations and 108.1 s of analysis with all eight blocks extracted, and 17,532 iterations and 106.3 s with the steering block, the divider and both shifters as schematics, code 141 in both, so the four extracted blocks add about 2% to the time of an iteration. The linearity bench's 90% frame read 3 codes apart, and in its two runs the SH edge that freezes the drops was taken one 5 ns time step apart. That breaks the rule that the short count must read within 1 LSB of the product's, so the linearity bench stays on the product's count. A second lever was tried on the pixel bench, whose search run keeps the shutter open to 6.5 us although only the reset level and the time at which the lit node passes its target are read: stopping that run at the crossing (4.45 us at tt) read the same exposure, current and pedestals, but a sample still took 46 CPU-seconds against 46 (one sample of the CI run of commit 8528ad1 at tt, rerun alone), so it was not adopted.
