* The cells of bench focus
* napix_tile, extracted by Magic
.subckt napix_tile VDDA VSS VRST SLA RSTL SHL PD0
.ends
