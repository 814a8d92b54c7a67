napix 16 by 16 study, integrator phase margin against the line load
* The integrator bench's two configurations, auto-zero and integrating, with the summing line
* loaded by today's 2.05 pF and by two, four and six times that. The lesser margin of the two
* configurations is printed for each load.
.include @HEADER@
.include @NETLIST@
.options sparse

* apply supplies and controls
vdda vdda 0 {vdd}
vpdh pdh 0 0
vpdl pdl 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0

* load each configuration
vcm_az_today vcm_az_today 0 {0.6*vdd} ac 1
iib_az_today 0 ib_az_today 5u
xint_az_today vdda 0 vcm_az_today sum_az_today out_az_today high low ib_az_today pdh pdl napix_integrator
lfb_az_today out_az_today sum_az_today 1g
xcsum_az_today sum_az_today 0 cparasitic c=2.05p
isink_az_today sum_az_today 0 2.125u
xcout_az_today out_az_today 0 cparasitic c=0.3p
iibc_az_today 0 ibc_az_today 5u
xcmp_az_today vdda 0 out_az_today cmp_az_today ibc_az_today low pdh pdl napix_comparator
xcl_az_today cmp_az_today 0 cparasitic c=5f

vcm_in_today vcm_in_today 0 {0.6*vdd} ac 1
iib_in_today 0 ib_in_today 5u
xint_in_today vdda 0 vcm_in_today sum_in_today out_in_today low high ib_in_today pdh pdl napix_integrator
lfb_in_today out_in_today sum_in_today 1g
xcsum_in_today sum_in_today 0 cparasitic c=2.05p
isink_in_today sum_in_today 0 2.125u
xcout_in_today out_in_today 0 cparasitic c=0.3p
iibc_in_today 0 ibc_in_today 5u
xcmp_in_today vdda 0 out_in_today cmp_in_today ibc_in_today high pdh pdl napix_comparator
xcl_in_today cmp_in_today 0 cparasitic c=5f

vcm_az_double vcm_az_double 0 {0.6*vdd} ac 1
iib_az_double 0 ib_az_double 5u
xint_az_double vdda 0 vcm_az_double sum_az_double out_az_double high low ib_az_double pdh pdl napix_integrator
lfb_az_double out_az_double sum_az_double 1g
xcsum_az_double sum_az_double 0 cparasitic c=4.1p
isink_az_double sum_az_double 0 2.125u
xcout_az_double out_az_double 0 cparasitic c=0.3p
iibc_az_double 0 ibc_az_double 5u
xcmp_az_double vdda 0 out_az_double cmp_az_double ibc_az_double low pdh pdl napix_comparator
xcl_az_double cmp_az_double 0 cparasitic c=5f

vcm_in_double vcm_in_double 0 {0.6*vdd} ac 1
iib_in_double 0 ib_in_double 5u
xint_in_double vdda 0 vcm_in_double sum_in_double out_in_double low high ib_in_double pdh pdl napix_integrator
lfb_in_double out_in_double sum_in_double 1g
xcsum_in_double sum_in_double 0 cparasitic c=4.1p
isink_in_double sum_in_double 0 2.125u
xcout_in_double out_in_double 0 cparasitic c=0.3p
iibc_in_double 0 ibc_in_double 5u
xcmp_in_double vdda 0 out_in_double cmp_in_double ibc_in_double high pdh pdl napix_comparator
xcl_in_double cmp_in_double 0 cparasitic c=5f

vcm_az_four vcm_az_four 0 {0.6*vdd} ac 1
iib_az_four 0 ib_az_four 5u
xint_az_four vdda 0 vcm_az_four sum_az_four out_az_four high low ib_az_four pdh pdl napix_integrator
lfb_az_four out_az_four sum_az_four 1g
xcsum_az_four sum_az_four 0 cparasitic c=8.2p
isink_az_four sum_az_four 0 2.125u
xcout_az_four out_az_four 0 cparasitic c=0.3p
iibc_az_four 0 ibc_az_four 5u
xcmp_az_four vdda 0 out_az_four cmp_az_four ibc_az_four low pdh pdl napix_comparator
xcl_az_four cmp_az_four 0 cparasitic c=5f

vcm_in_four vcm_in_four 0 {0.6*vdd} ac 1
iib_in_four 0 ib_in_four 5u
xint_in_four vdda 0 vcm_in_four sum_in_four out_in_four low high ib_in_four pdh pdl napix_integrator
lfb_in_four out_in_four sum_in_four 1g
xcsum_in_four sum_in_four 0 cparasitic c=8.2p
isink_in_four sum_in_four 0 2.125u
xcout_in_four out_in_four 0 cparasitic c=0.3p
iibc_in_four 0 ibc_in_four 5u
xcmp_in_four vdda 0 out_in_four cmp_in_four ibc_in_four high pdh pdl napix_comparator
xcl_in_four cmp_in_four 0 cparasitic c=5f

vcm_az_six vcm_az_six 0 {0.6*vdd} ac 1
iib_az_six 0 ib_az_six 5u
xint_az_six vdda 0 vcm_az_six sum_az_six out_az_six high low ib_az_six pdh pdl napix_integrator
lfb_az_six out_az_six sum_az_six 1g
xcsum_az_six sum_az_six 0 cparasitic c=12.3p
isink_az_six sum_az_six 0 2.125u
xcout_az_six out_az_six 0 cparasitic c=0.3p
iibc_az_six 0 ibc_az_six 5u
xcmp_az_six vdda 0 out_az_six cmp_az_six ibc_az_six low pdh pdl napix_comparator
xcl_az_six cmp_az_six 0 cparasitic c=5f

vcm_in_six vcm_in_six 0 {0.6*vdd} ac 1
iib_in_six 0 ib_in_six 5u
xint_in_six vdda 0 vcm_in_six sum_in_six out_in_six low high ib_in_six pdh pdl napix_integrator
lfb_in_six out_in_six sum_in_six 1g
xcsum_in_six sum_in_six 0 cparasitic c=12.3p
isink_in_six sum_in_six 0 2.125u
xcout_in_six out_in_six 0 cparasitic c=0.3p
iibc_in_six 0 ibc_in_six 5u
xcmp_in_six vdda 0 out_in_six cmp_in_six ibc_in_six high pdh pdl napix_comparator
xcl_in_six cmp_in_six 0 cparasitic c=5f

.control
set num_threads=1
ac dec 50 100 1g
let loop_az_today = v(sum_az_today)/(v(vcm_az_today) - v(sum_az_today))
let mag_az_today = db(loop_az_today)
let margin_az_today = 180 + 180/pi*cph(loop_az_today)
meas ac pm_az_today find margin_az_today when mag_az_today=0
let loop_in_today = v(sum_in_today)/(v(vcm_in_today) - v(sum_in_today))
let mag_in_today = db(loop_in_today)
let margin_in_today = 180 + 180/pi*cph(loop_in_today)
meas ac pm_in_today find margin_in_today when mag_in_today=0
let pm_today_deg = pm_az_today
if pm_in_today < pm_az_today
  let pm_today_deg = pm_in_today
end
echo "figure pm_today_deg = $&pm_today_deg"

let loop_az_double = v(sum_az_double)/(v(vcm_az_double) - v(sum_az_double))
let mag_az_double = db(loop_az_double)
let margin_az_double = 180 + 180/pi*cph(loop_az_double)
meas ac pm_az_double find margin_az_double when mag_az_double=0
let loop_in_double = v(sum_in_double)/(v(vcm_in_double) - v(sum_in_double))
let mag_in_double = db(loop_in_double)
let margin_in_double = 180 + 180/pi*cph(loop_in_double)
meas ac pm_in_double find margin_in_double when mag_in_double=0
let pm_double_deg = pm_az_double
if pm_in_double < pm_az_double
  let pm_double_deg = pm_in_double
end
echo "figure pm_double_deg = $&pm_double_deg"

let loop_az_four = v(sum_az_four)/(v(vcm_az_four) - v(sum_az_four))
let mag_az_four = db(loop_az_four)
let margin_az_four = 180 + 180/pi*cph(loop_az_four)
meas ac pm_az_four find margin_az_four when mag_az_four=0
let loop_in_four = v(sum_in_four)/(v(vcm_in_four) - v(sum_in_four))
let mag_in_four = db(loop_in_four)
let margin_in_four = 180 + 180/pi*cph(loop_in_four)
meas ac pm_in_four find margin_in_four when mag_in_four=0
let pm_four_deg = pm_az_four
if pm_in_four < pm_az_four
  let pm_four_deg = pm_in_four
end
echo "figure pm_four_deg = $&pm_four_deg"

let loop_az_six = v(sum_az_six)/(v(vcm_az_six) - v(sum_az_six))
let mag_az_six = db(loop_az_six)
let margin_az_six = 180 + 180/pi*cph(loop_az_six)
meas ac pm_az_six find margin_az_six when mag_az_six=0
let loop_in_six = v(sum_in_six)/(v(vcm_in_six) - v(sum_in_six))
let mag_in_six = db(loop_in_six)
let margin_in_six = 180 + 180/pi*cph(loop_in_six)
meas ac pm_in_six find margin_in_six when mag_in_six=0
let pm_six_deg = pm_az_six
if pm_in_six < pm_az_six
  let pm_six_deg = pm_in_six
end
echo "figure pm_six_deg = $&pm_six_deg"

echo "deck complete"
.endc
.end
