* napix integrator loop gain
.include spice/napix_integrator.spice
.include spice/napix_comparator.spice
.options sparse

* apply supplies and controls
vdda vdda 0 {vdd}
vpdh pdh 0 0
vpdl pdl 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0

* The loop closes inside the block, so the AC source sits on VCM and the loop gain is taken
* as V(SUM)/(V(VCM)-V(SUM)), the return ratio of the amplifier's differential input.
* A 1 GH choke from OUT to SUM carries the DC of the SUM load in both configurations and
* gives the integrating configuration its operating point, and it is open above 100 Hz.

* load the auto-zero configuration
vcm_az vcm_az 0 {0.6*vdd} ac 1
iib_az 0 ib_az 5u
vpb_az ib_az ibp_az 0
xint_az vdda 0 vcm_az sum_az out_az high low ibp_az pdh pdl napix_integrator
lfb_az out_az sum_az 1g
xcsum_az sum_az 0 cparasitic c=2.05p
isink_az sum_az 0 2.125u
xcout_az out_az 0 cparasitic c=0.3p
iib_caz 0 ibc_az 5u
xcmp_az vdda 0 out_az cmp_az ibc_az low pdh pdl napix_comparator
xcl_az cmp_az 0 cparasitic c=5f

* load the integrating configuration
vcm_in vcm_in 0 {0.6*vdd} ac 1
iib_in 0 ib_in 5u
vpb_in ib_in ibp_in 0
xint_in vdda 0 vcm_in sum_in out_in low high ibp_in pdh pdl napix_integrator
lfb_in out_in sum_in 1g
xcsum_in sum_in 0 cparasitic c=2.05p
isink_in sum_in 0 2.125u
xcout_in out_in 0 cparasitic c=0.3p
iib_cin 0 ibc_in 5u
xcmp_in vdda 0 out_in cmp_in ibc_in high pdh pdl napix_comparator
xcl_in cmp_in 0 cparasitic c=5f

.control
save v(sum_az) v(vcm_az) v(sum_in) v(vcm_in) v(out_az) v(out_in)

* find the operating point
op
let offset_mv = (v(out_az) - v(vcm_az))*1e3
echo "offset_mv = $&offset_mv"

* measure loop gain and phase margin
ac dec 50 100 1g
let loop_az = v(sum_az)/(v(vcm_az) - v(sum_az))
let loop_in = v(sum_in)/(v(vcm_in) - v(sum_in))
let mag_az = db(loop_az)
let mag_in = db(loop_in)
let margin_az = 180 + 180/pi*cph(loop_az)
let margin_in = 180 + 180/pi*cph(loop_in)
meas ac ugf_az_hz when mag_az=0
meas ac ugf_int_hz when mag_in=0
meas ac pm_az_deg find margin_az when mag_az=0
meas ac pm_int_deg find margin_in when mag_in=0
meas ac loop_gain_db find mag_az at=1k

* report the lesser margin
let ugf_az_mhz = ugf_az_hz/1e6
let ugf_int_mhz = ugf_int_hz/1e6
let pm_deg = pm_az_deg
if pm_int_deg < pm_az_deg
  let pm_deg = pm_int_deg
end
echo "ugf_az_mhz = $&ugf_az_mhz"
echo "ugf_int_mhz = $&ugf_int_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
