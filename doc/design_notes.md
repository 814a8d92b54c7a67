# Design notes

Each note is a design failure met while building Napix, with its cause and the fix. Figures come from schematic runs at the corner named.

## Pixel

**Dummy switches made the pedestal worse with real drivers.** With ideal complementary edges the half-size dummies held the pedestal near 1 mV, but driven by the level shifters the storage node rose by 7 to 11 mV over reset and freeze (pixel bench, tt to fast_hot). The shifter's complementary output turns the dummy on a fraction of a nanosecond before the switch turns off, so the dummy takes its charge from VRST or the photodiode instead of from the storage node. Each tile now drives its dummies from the switch line through three inverters, so a dummy turns on only after its switch is off, and the dummies were resized to 0.3 um. The total pedestal is now 0.96, -0.10 and 2.2 mV at tt, slow_cold and fast_hot.

**M4 sized by simulation, not by the inversion-coefficient estimate.** A DC sweep of one M4 against its reference units at the three corners gave a focused-to-uniform current ratio of 13.6 to 14.7 for W/L = 0.5/2 um, with the focused sum between 3.2 and 6.4 uA. Narrower or longer devices lowered the ratio to 7 (0.3/4 um), wider ones overflowed the code at slow_cold. The de-integration current was raised from the plan's 1.5 uA to 1.75 uA (full scale 7 uA), so the focused sum stays under 91% of full scale at slow_cold.

## Converter

**C_INT raised from 15 to 20 pF.** With 7 uA full scale, 15 pF would swing OUT by 1.49 V and take it to 0.3 V at slow_cold, below the de-integration sink's compliance. At 20 pF the swing is 1.12 V and one LSB is 4.4 mV.

**Comparator drew 50 to 240 uA while idling.** During auto-zero and Idle the comparator's input sits within a fraction of a millivolt of its threshold, so its output inverters stayed half switched. A latching second stage with about 0.65 mV of hysteresis and a current-limited level-restore stage bound it to 27 uA.

**Comparator delay was 46 to 59 ns.** Long PMOS loads made the preamplifier slow. L = 1 um loads, a smaller second stage and a low-threshold restore stage give 35 to 37 ns.

**Integrator settled in 197 ns at fast_hot.** Its unity-gain frequency was 4 MHz. A wider input pair and output driver and a 1.95 pF compensation capacitor give about 7 MHz and 71 to 93 ns.

**Phase margin fell to 60 degrees under a heavy sink.** With a 20 uA class-A sink and 7 uA coming into OUT, the output driver lost transconductance at fast_hot. A 25 uA sink gives 70.5 degrees in that state.

## References and shifters

**VCM divider drew 12.9 uA at fast_hot.** rhigh loses about a quarter of its resistance at bcs and 105 C. 100 kOhm units bring it to 11.1 uA, and slow_cold still settles in 3.6 us.

## Simulation

**Whole-macro operating point did not converge.** Every gmin and source stepping failed, and the transient fallback stopped with 'timestep too small'. A shunt of 1e13 ohm on every node (`rshunt`) lets dynamic gmin stepping converge. It leaks 0.2 pA from a 2 V storage node, which is 0.1 mV over a frame.

**Mirror copies made with m= share one mismatch draw.** The bias and amplifier mirrors use m= on kit devices, so a mismatch run understates their ratio spread. The pixel devices and every subcircuit of the project are repeated instances.
