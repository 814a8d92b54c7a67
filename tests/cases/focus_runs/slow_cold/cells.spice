* The cells of bench focus
* napix_tile
.subckt napix_pixel VDDA VSS VRST SLA PD RSTL RSTH SHL SHH
.ends napix_pixel
.subckt napix_tile VDDA VSS VRST SLA RSTL SHL PD0
.ends
