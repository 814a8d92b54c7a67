napix vref settling after power-down release
* PDA falls at 1 us from the logic through its 1 kOhm output resistor, and a level shifter turns it
* into PDH and PDL. VCM carries the integrator's input gates and its strap, 0.1 pF in all.
.include spice/napix_shift_up.spice
.include spice/napix_vref.spice

* supplies
VVDDA vdda 0 {vdd}
VVDDD vddd 0 {vddd}

* power-down released by the logic
VPDA pdas 0 PWL(0 {vddd} 1u {vddd} 1.0003u 0)
XRPDA pdas pda 0 rppd w=0.5u l=1.75u
XUP vdda vddd 0 pda pdh pdl napix_shift_up

* divider into the integrator's input
XREF vdda 0 pdh pdl vcm napix_vref
XCL vcm 0 cparasitic c=100f

.control
save v(vdda) v(vddd) v(pda) v(vcm)
tran 1n 9u 0 20n

* time VCM from the release to within 1 mV of its final level
meas tran vdda_level find v(vdda) at=0.5u
meas tran vddd_level find v(vddd) at=0.5u
let half_vddd = vddd_level/2
meas tran release when v(pda)=$&half_vddd fall=1
meas tran vcm_final avg v(vcm) from=8.5u to=9u
let error = abs(v(vcm) - vcm_final)
meas tran settled when error=1m fall=last
let settle_us = (settled - release)*1e6
let vcm_ratio = vcm_final/vdda_level
echo "vcm_ratio = $&vcm_ratio"
echo "settle_us = $&settle_us"
rusage all
.endc
.end
