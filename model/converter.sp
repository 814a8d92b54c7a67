napix model converter delay
* One conversion of a known line current at the full de-integration current, with INT falling and
* DEINT rising on the same edge as the FSM drives them. The time from DEINT at the shifter's input to CMP
* at the FSM's input, less the ideal ramp, is the converter's whole delay: comparator, shifters, steering
* and offset together.
.include @HEADER@
.include @NETLIST@
.include $ROOT/spice/napix_converter.spice
.param tclk=50n
.param topen=8u tint='topen+tclk' tdeint='tint+64*tclk'

* supplies
VVDDA vdda 0 {vdd}
VVDDD vddd 0 {vddd}

* controls at logic level through the driver resistance: auto-zero, one open clock, 64 of INT, then DEINT
VAZ azs 0 PWL(0 {vddd} {topen} {vddd} {topen+1n} 0)
RAZ azs az 1k
VINT ints 0 PWL(0 0 {tint} 0 {tint+1n} {vddd} {tdeint} {vddd} {tdeint+1n} 0)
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

* array line with the summing-line load, and the de-integration current
ISLA vdda sla @ISLA@
XCSLA sla 0 cparasitic c=2.05p
IDEINT ideint 0 @IDEINT@

* converter and its output shifter into the FSM's input
XCONV vdda 0 vcm sla ideint ibint ibcmp azh azl inth intl deinth deintl pdh pdl cmpa napix_converter
XDNCMP vdda vddd 0 cmpa cmp napix_shift_down
XCCMP cmp 0 cparasitic c=20f

.control
set num_threads=1
save v(cmp) v(deint) v(vddd)
tran 5n @TSTOP@ 0 5n
let edge = v(deint) - v(vddd)/2
let flip = v(cmp) - v(vddd)/2
meas tran tedge when edge=0 rise=1
meas tran tflip when flip=0 rise=1 from=@FROM@
let delay_ns = (tflip - tedge)*1e9
echo "conversion_ns = $&delay_ns"
rusage all
.endc
.end
