napix comparator delay on the de-integration ramp
* Two copies of the comparator see the same auto-zero and integration. The slow copy crosses at a
* fortieth of the de-integration slope (about 2 mV/us) and so gives the trip level. The fast copy
* crosses it on the corner's ramp, I_DEINT / C_INT a clock, and its delay is taken from that
* crossing to CMP at half VDDD.
.include spice/napix_comparator.spice
.include spice/napix_shift_up.spice
.include spice/napix_shift_down.spice
.include spice/napix_bias.spice
.include tb/reference.spice
.param tclk=50n lsb=4.427m
.param topen=3u tint='topen+1u' tdeint='tint+65*tclk'
.param drop='128*lsb' vcm='0.6*vdd'
.param tnear='tdeint+(drop-5m)/lsb*tclk' tslow='40*tclk'
.csparam tclk={tclk}

* supplies
VVDDA vdda 0 {vdd}
VVDDD vddd 0 {vddd}

* auto-zero at logic level through the driver resistance, power-down released
VAZ azs 0 PWL(0 {vddd} {topen} {vddd} {topen+1n} 0)
RAZ azs az 1k
XUPAZ vdda vddd 0 az azh azl napix_shift_up
VPDH pdh 0 0
VPDL pdl 0 {vdd}

* de-integration sink of the bias block on a 10 uA host reference, with every branch held near its level
IREF irefd 0 10u
XREF vdda irefd iref napix_reference
XBIAS vdda 0 iref pdh pdl vsink vsink ideint vtail vtail napix_bias
VSINK vsink 0 {vcm}
VPDEINT vsink ideint 0
VTAIL vtail 0 1

* C_INT as in the integrator, four 6 pF units with both plates at VCM
VCINT cint 0 DC {vcm} AC 1
XCI1 cint cintb cap_cmim w=63.2u l=63.2u
XCI2 cint cintb cap_cmim w=63.2u l=63.2u
XCI3 cint cintb cap_cmim w=63.2u l=63.2u
XCI4 cint cintb cap_cmim w=63.2u l=63.2u
VPCINT cintb 0 {vcm}

* integrator output: VCM through auto-zero, 128 LSB down in 64 clocks, then the de-integration ramp
VINF inf 0 PWL(0 {vcm} {tint} {vcm} {tint+64*tclk} {vcm-drop} {tdeint} {vcm-drop}
+ {tdeint+(drop+20*lsb)/lsb*tclk} {vcm+20*lsb})
VINS ins 0 PWL(0 {vcm} {tint} {vcm} {tint+64*tclk} {vcm-drop} {tdeint} {vcm-drop}
+ {tnear} {vcm-5m} {tnear+10m/lsb*tslow} {vcm+5m})

* comparators on the bias block's 5 uA IBCMP, each with its output shifter and the FSM's input
IBF vdda ibf 5u
XCMPF vdda 0 inf cmpaf ibf azl pdh pdl napix_comparator
XDNF vdda vddd 0 cmpaf cmpf napix_shift_down
XCLF cmpf 0 cparasitic c=20f
IBS vdda ibs 5u
XCMPS vdda 0 ins cmpas ibs azl pdh pdl napix_comparator
XDNS vdda vddd 0 cmpas cmps napix_shift_down
XCLS cmps 0 cparasitic c=20f

.control
* take the ramp from the corner's sink current and capacitor
op
let ideint_ua = abs(vpdeint#branch)*1e6
set ideint_ua = "$&ideint_ua"
ac lin 1 1meg 1meg
let cint_pf = abs(imag(vpcint#branch))/(2*pi*1e6)*1e12
set cint_pf = "$&cint_pf"
let ramp = $ideint_ua*1e-6*tclk/($cint_pf*1e-12)
let ramp_mv = ramp*1e3
echo "ideint_ua = $ideint_ua"
echo "cint_pf = $cint_pf"
echo "ramp_mv = $&ramp_mv"
alterparam lsb = $&ramp
reset

save v(inf) v(ins) v(cmpf) v(cmps) v(cmpaf) v(vddd) v(vdda)
tran 1n 20u 0 1n

* take the trip level from the slow ramp
let flips = v(cmps)/v(vddd)
meas tran vtrip find v(ins) when flips=0.5 rise=1 from=7.25u
meas tran vcmin avg v(inf) from=3.5u to=3.9u
let trip_mv = (vtrip - vcmin)*1e3
echo "trip_mv = $&trip_mv"

* time the fast ramp from the trip level to CMP
let over = v(inf) - vtrip
meas tran tcross when over=0 rise=1 from=7.25u
let flipf = v(cmpf)/v(vddd)
meas tran tflip when flipf=0.5 rise=1 from=7.25u
let flipa = v(cmpaf)/v(vdda)
meas tran tflipa when flipa=0.5 rise=1 from=7.25u
let delay_ns = (tflip - tcross)*1e9
let delay_cmpa_ns = (tflipa - tcross)*1e9
echo "delay_cmpa_ns = $&delay_cmpa_ns"
echo "delay_ns = $&delay_ns"
rusage all
.endc
.end
