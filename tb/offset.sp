napix integrator-to-comparator offset
* The start level is OUT settled after auto-zero opens; the threshold is OUT where the comparator
* flips on a slow rising ramp, as a de-integration crosses. Their difference is the code's offset.
.include spice/napix_converter.spice
.include spice/napix_shift_up.spice
.include spice/napix_shift_down.spice
.include spice/napix_vref.spice
.param tclk=50n
.param topen=8u tint='topen+1u' tdeint='tint+65*tclk'

* supplies
VVDDA vdda 0 {vdd}
VVDDD vddd 0 {vddd}

* controls at logic level through the driver resistance: auto-zero, then 64 clocks of INT, then DEINT
VAZ azs 0 PWL(0 {vddd} {topen} {vddd} {topen+1n} 0)
RAZ azs az 1k
VINT ints 0 PWL(0 0 {tint} 0 {tint+1n} {vddd} {tint+64*tclk} {vddd} {tint+64*tclk+1n} 0)
RINT ints int 1k
VDEINT deints 0 PWL(0 0 {tdeint} 0 {tdeint+1n} {vddd})
RDEINT deints deint 1k
VPDA pdas 0 0
RPDA pdas pda 1k
XUPAZ vdda vddd 0 az azh azl napix_shift_up
XUPINT vdda vddd 0 int inth intl napix_shift_up
XUPDEINT vdda vddd 0 deint deinth deintl napix_shift_up
XUPPD vdda vddd 0 pda pdh pdl napix_shift_up

* common-mode reference and amplifier tails
XVREF vdda 0 pdh pdl vcm napix_vref
IBINT vdda ibint 5u
IBCMP vdda ibcmp 5u

* array line: summing-line load and a current that drops OUT by about 10 LSB in 64 clocks
ISLA vdda sla 0.33u
XCSLA sla 0 cparasitic c=2.05p

* De-integration runs at 2.125 uA through auto-zero, then at 0.05 uA, a ramp of 2.1 mV/us that
* keeps the comparator's delay out of the threshold.
IDEINT ideint 0 PWL(0 2.125u {tint+10*tclk} 2.125u {tint+20*tclk} 0.05u)

* converter and its output shifter
XCONV vdda 0 vcm sla ideint ibint ibcmp azh azl inth intl deinth deintl pdh pdl cmpa napix_converter
XDNCMP vdda vddd 0 cmpa cmp napix_shift_down
XCCMP cmp 0 cparasitic c=20f

.control
save v(xconv.out) v(vcm) v(cmpa) v(vdda)
tran 5n 34u 0 20n

* compare the start level with the threshold
let lsb = 2.125e-6*50e-9/24e-12
meas tran vstart avg v(xconv.out) from=8.5u to=9u
meas tran vcmstart avg v(vcm) from=8.5u to=9u
let flip = v(cmpa)/v(vdda)
meas tran vthreshold find v(xconv.out) when flip=0.5 rise=1 from=12.3u
let start_mv = (vstart - vcmstart)*1e3
let threshold_mv = (vthreshold - vcmstart)*1e3
let offset_lsb = (vthreshold - vstart)/lsb
echo "start_mv = $&start_mv"
echo "threshold_mv = $&threshold_mv"
echo "offset_lsb = $&offset_lsb"
.endc
.end
