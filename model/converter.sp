napix model converter delay
* One conversion of a known line current on the bias block's de-integration sink, with INT falling and
* DEINT rising on the same edge as the FSM drives them. The time from DEINT at the shifter's input to CMP
* at the FSM's input, less the ideal ramp, is the converter's whole delay: comparator, shifters, steering
* and offset together.
.include @HEADER@
.include @NETLIST@
.include $ROOT/spice/napix_converter.spice
.include $ROOT/tb/reference.spice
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

* common-mode reference, and the bias block for the amplifier tails and the de-integration sink
* An ideal sink here read a 4.7 uA conversion 0.5 clocks longer than the bias block's sink does at tt,
* against the drawn bias block and integrator, so the bench uses the real sink. VRST drives a load in place
* of the array's reset drains.
XVREF vdda 0 pdh pdl vcm napix_vref
XREF vdda irefd iref napix_reference
IREF irefd 0 10u
XBIAS vdda 0 iref pdh pdl vrst pedl ideint ibint ibcmp napix_bias
XCVRST vrst 0 cparasitic c=1p
* sink strap from the bias block to the steering block, as in napix_top
XCWI ideint 0 cparasitic c=20f

* array line with the summing-line load. The pedestal sink draws from the line as in the macro, where the
* drawn bias block couples its node to the de-integration sink's; held off the line, it left every conversion
* 8.7 ns longer than a whole-macro frame at fast_hot. FPED gives the line the sink's own current back, so the
* line carries ISLA net.
ISLA vdda sla @ISLA@
VPPED sla pedl 0
FPED vdda sla VPPED 1
XCSLA sla 0 cparasitic c=2.05p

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
