napix bias wake-up with 47 pF on IREF
* The bias block alone after 18 us of power-down, loaded as in the macro; the de-integration
* current 5 us after release against its value 25 us after release
.include spice/napix_bias.spice
.include spice/napix_shift_up.spice
.include tb/reference.spice
.param trelease=20u tcheck='trelease+5u' tfinal='trelease+25u'

* supplies, ramped from zero so that no operating point is needed
VVDDA vdda 0 PWL(0 0 1u {vdd})
VVDDD vddd 0 PWL(0 0 1u {vddd})

* host reference on VDDA with its cable
XREF vdda irefd irefh napix_reference
IREF irefd 0 PWL(0 0 1u 10u)
CCABLE irefh 0 47p
VPIREF irefh iref 0

* power-down from the logic level through the macro's shifter
VPDA pdas 0 PWL(0 {vddd} {trelease} {vddd} {trelease+2n} 0)
RPDA pdas pda 1k
XUPPD vdda vddd 0 pda pdh pdl napix_shift_up

XBIAS vdda 0 iref pdh pdl vrstb iped ideint ibint ibcmp napix_bias
VPVRST vrst vrstb 0

* VRST into the array's reference units and the line
XMREF vrst vrst vdda vdda sg13_hv_pmos w=0.5u l=2u m=256
XCVRST vrst 0 cparasitic c=6p

* both sinks held near 0.6 VDDA through probes
VPDEINT ndeint ideint 0
VSDEINT ndeint 0 {0.6*vdd}
VPPED nped iped 0
VSPED nped 0 {0.6*vdd}

* tail currents into the amplifiers' bias diodes
VPBINT ibint nbint 0
XMBINT nbint nbint 0 0 sg13_hv_nmos w=4u l=2u
VPBCMP ibcmp nbcmp 0
XMBCMP nbcmp nbcmp 0 0 sg13_hv_nmos w=4u l=2u
XMBCMPN pbcmp nbcmp 0 0 sg13_hv_nmos w=1u l=2u
XMBCMPP pbcmp pbcmp vdda vdda sg13_hv_pmos w=1u l=2u

.save i(vpdeint) v(vrst) v(iref) v(xbias.ncas) i(vpiref) i(vpvrst) i(vpped) i(vpbint) i(vpbcmp)
.tran 20n {tfinal} 0 20n uic

* I_DEINT at the check and over the last microsecond; the error is printed as a magnitude
.meas tran ideint_check find i(vpdeint) at={tcheck}
.meas tran ideint_final avg i(vpdeint) from={tfinal-1u} to={tfinal}
.meas tran ideint_error_pct param='abs(ideint_check/ideint_final-1)*100'
.meas tran ideint_ua param='ideint_final*1e6'
* every branch's settled current, for the unit counts
.meas tran iref_ua avg par('i(vpiref)*1e6') from={tfinal-1u} to={tfinal}
.meas tran ivrst_ua avg par('i(vpvrst)*1e6') from={tfinal-1u} to={tfinal}
.meas tran iped_ua avg par('i(vpped)*1e6') from={tfinal-1u} to={tfinal}
.meas tran ibint_ua avg par('i(vpbint)*1e6') from={tfinal-1u} to={tfinal}
.meas tran ibcmp_ua avg par('i(vpbcmp)*1e6') from={tfinal-1u} to={tfinal}
.meas tran vrst_v avg v(vrst) from={tfinal-1u} to={tfinal}
.meas tran ncas_v avg v(xbias.ncas) from={tfinal-1u} to={tfinal}
.meas tran iref_rest_v find v(iref) at={trelease-0.1u}
.end
