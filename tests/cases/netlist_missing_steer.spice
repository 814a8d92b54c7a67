* napix leaf cells, ports only, with one load each
.subckt napix_tile VDDA VSS VRST SLA RSTL SHL PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 PD9 PD10 PD11 PD12 PD13 PD14 PD15
XLOAD VDDA VSS cparasitic c=1f
.ends napix_tile
.subckt napix_bias VDDA VSS IREF PDH PDL VRST IPED IDEINT IBINT IBCMP
XLOAD VDDA VSS cparasitic c=1f
.ends napix_bias
.subckt napix_vref VDDA VSS PDH PDL VCM
XLOAD VDDA VSS cparasitic c=1f
.ends napix_vref
.subckt napix_integrator VDDA VSS VCM SUM OUT AZH AZL IB PDH PDL
XLOAD VDDA VSS cparasitic c=1f
.ends napix_integrator
.subckt napix_comparator VDDA VSS INP OUT IB AZL PDH PDL
XLOAD VDDA VSS cparasitic c=1f
.ends napix_comparator
.subckt napix_shift_up VDDA VDDD VSS IN OUTH OUTL
XLOAD VDDA VDDD cparasitic c=1f
.ends napix_shift_up
.subckt napix_shift_down VDDA VDDD VSS IN OUT
XLOAD VDDA VDDD cparasitic c=1f
.ends napix_shift_down
