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

## References and shifters

**VCM divider drew 12.9 uA at fast_hot.** rhigh loses about a quarter of its resistance at bcs and 105 C. 100 kOhm units bring it to 11.1 uA, and slow_cold still settles in 3.6 us.

## Benches

**The linearity bench's top point clipped at 255.** The photocurrents were first set from a DC sweep of one tile, whose storage nodes were forced through the open shutters. In the whole macro the three points then landed at 11, 56 and 100 to 102% of full scale, so the top code read 255 and the error reached 3.4 LSB at tt and 5.5 LSB at fast_hot (sign-off run on a clean clone). A short exposure of the whole array with the bias block, the shifters and the integrator holding the line gave 7.01 uA where the frame gave 7.05 uA, so the bench now refines each photocurrent on that exposure by secant steps until the summing-line current is within 1.5% of its target, before it runs the frames.

## Simulation

**Whole-macro operating point did not converge.** Every gmin and source stepping failed, and the transient fallback stopped with 'timestep too small'. A shunt of 1e13 ohm on every node (`rshunt`) let dynamic gmin stepping converge at tt, but the operating point still failed at fast_hot. The whole-macro benches now ramp VDDA, VDDD and the reference from zero over 1 us and start the transient with `uic`, so no operating point is solved, and the FSM's reset is released at 2 us. The shunt stays: it leaks 0.2 pA from a 2 V storage node, about 0.1 mV over a frame.

**A whole-macro frame took over 20 minutes.** With a pulse clock every edge is a breakpoint, after which ngspice restarts with tiny steps, so a frame took about 70 timepoints a clock, and XSPICE lowers trtol to 1 for the whole circuit. The benches now feed the logic a 20 MHz sine through 1 kOhm, as from a crystal oscillator, which has no breakpoints; `set xtrtol=7` keeps the usual truncation tolerance and KLU solves the matrix. The four reference units of a pixel are one kit device with m=4 (192 fewer PSP instances). A frame now takes about 8 minutes of one core at tt (focus bench at tt in the CI run, see the README).

**A device with m= keeps the mismatch of its copies in parallel.** The kit's mismatch wrappers sg13_hv_nmos and sg13_hv_pmos draw one threshold shift (delvto) and one mobility factor (factuo) for each instance, and the m copies of an instance share that draw. The sigma of both draws is divided by sqrt(m W L), with W and L in um (sg13g2_hv_nmos_delvto_mm is 7 mV um and sg13g2_hv_pmos_delvto_mm 4.5 mV um, and the factuo sigmas are 0.5% and 0.4% um), so an instance with m copies has the spread of m independent devices in parallel. A scratch deck (not kept) with 200 instances each of a 2/2 um NMOS at 1 V gate and drain, at tt with mismatch, gave a current sigma of 1.95% at m=1 and 0.95% at m=4. The ratio of two mirror instances (the 7 de-integration units against the 40 reference units) and the spread of VRST from each pixel's m=4 reference units are therefore right in a mismatch run. What a run does not show is the spread between the copies of one instance, which no circuit here can see because the copies share every terminal. The wrappers also draw W and L once for each instance, with a sigma of 3 nm (sg13g2_hv_nmos_dw_mm and dl_mm), not divided by m, so an m= instance gets sqrt(m) times the W and L spread of its copies in parallel. That is at most 0.6% of current for a 0.5 um wide device and is pessimistic. The kit's mismatch is random and area-scaled only, so a run shows no gradient and gives no credit to the pixel pair's common-centroid placement. cap_cmim draws 1% over sqrt(W L) for each instance, and the rppd and rhigh wrappers draw their sheet resistance, W and L for each instance.
