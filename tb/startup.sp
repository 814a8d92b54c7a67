* napix bias start-up after a supply ramp
.include spice/napix_bias.spice
.include spice/napix_vref.spice
.include spice/napix_integrator.spice
.include spice/napix_comparator.spice
.include tb/reference.spice

* ramp the supplies from zero
VDDA VDDA 0 PWL(0 0 10u {vdd})
VDDD VDDD 0 PWL(0 0 10u {vddd})
VSS VSS 0 0

* feed the 10 uA reference from a host mirror on VDDA
XREF VDDA IREFD IREF napix_reference
IREF IREFD VSS 10u

* release power-down from the start
VPDH PDHS VSS 0
RPDH PDHS PDH 1k
VPDL PDLS VSS PWL(0 0 10u {vdd})
RPDL PDLS PDL 1k

* close auto-zero as in the idle phase
VAZH AZHS VSS PWL(0 0 10u {vdd})
RAZH AZHS AZH 1k
VAZL AZLS VSS 0
RAZL AZLS AZL 1k

* place the blocks under test
XBIAS VDDA VSS IREF PDH PDL VRST IPED IDEINT IBINT IBCMP napix_bias
XVREF VDDA VSS PDH PDL VCM napix_vref

* load VRST with the array
XMREF VRST VRST VDDA VDDA sg13_hv_pmos w=0.5u l=2u m=256
XCVRST VRST VSS cparasitic c=6p

* hold both sinks at 2.0 V
VPPED NPED IPED 0
VSPED NPED VSS 2.0
VPDEINT NDEINT IDEINT 0
VSDEINT NDEINT VSS 2.0

* run the amplifiers on their tail currents
VPBINT IBINT NBINT 0
XINT VDDA VSS VCM SUM OUT AZH AZL NBINT PDH PDL napix_integrator
VPBCMP IBCMP NBCMP 0
XCMP VDDA VSS OUT CMPOUT NBCMP AZL PDH PDL napix_comparator
XCOUT CMPOUT VSS cparasitic c=10f

.control
tran 10n 40u 0 20n

* take final values at the end of the run
let last = length(time) - 1
let vrst_end = v(vrst)[last]
let vcm_end = v(vcm)[last]
let iped_end = i(vpped)[last]
let ideint_end = i(vpdeint)[last]
let ibint_end = i(vpbint)[last]
let ibcmp_end = i(vpbcmp)[last]

* find the last time any output is outside its 1% band
let out_vrst = abs(v(vrst)/vrst_end - 1) gt 0.01
let out_vcm = abs(v(vcm)/vcm_end - 1) gt 0.01
let out_iped = abs(i(vpped)/iped_end - 1) gt 0.01
let out_ideint = abs(i(vpdeint)/ideint_end - 1) gt 0.01
let out_ibint = abs(i(vpbint)/ibint_end - 1) gt 0.01
let out_ibcmp = abs(i(vpbcmp)/ibcmp_end - 1) gt 0.01
let out_any = out_vrst or out_vcm or out_iped or out_ideint or out_ibint or out_ibcmp
let t_last = vecmax(time*out_any)

* report it from the end of the ramp
let settle = (t_last - 10u)*1e6
if settle < 0
  let settle = 0
end
echo "settle_us = $&settle"
.endc
.end
