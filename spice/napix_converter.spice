* napix dual-slope converter
.include spice/napix_integrator.spice
.include spice/napix_comparator.spice
.include spice/napix_steer.spice
.subckt napix_converter VDDA VSS VCM SLA IDEINT IBINT IBCMP AZH AZL INTH INTL DEINTH DEINTL PDH PDL CMPA
XINT VDDA VSS VCM SUM OUT AZH AZL IBINT PDH PDL napix_integrator
XSTEER VDDA VSS SLA SUM OUT IDEINT INTH INTL DEINTH DEINTL napix_steer
XCMP VDDA VSS OUT CMPA IBCMP AZL PDH PDL napix_comparator
* estimated wire loads between the blocks
XCWS SUM VSS cparasitic c=30f $ SUM strap from the integrator to the steering block
XCWO OUT VSS cparasitic c=30f $ OUT strap from the integrator to the steering block and the comparator
.ends napix_converter
