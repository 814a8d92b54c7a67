* napix 4 by 4 pixel tile
.include spice/napix_pixel.spice
.subckt napix_tile VDDA VSS VRST SLA RSTL SHL PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 PD9 PD10 PD11 PD12 PD13 PD14 PD15
* row 0
XP0 VDDA VSS VRST SLA PD0 RSTL RSTD SHL SHD napix_pixel
XP1 VDDA VSS VRST SLA PD1 RSTL RSTD SHL SHD napix_pixel
XP2 VDDA VSS VRST SLA PD2 RSTL RSTD SHL SHD napix_pixel
XP3 VDDA VSS VRST SLA PD3 RSTL RSTD SHL SHD napix_pixel
* row 1
XP4 VDDA VSS VRST SLA PD4 RSTL RSTD SHL SHD napix_pixel
XP5 VDDA VSS VRST SLA PD5 RSTL RSTD SHL SHD napix_pixel
XP6 VDDA VSS VRST SLA PD6 RSTL RSTD SHL SHD napix_pixel
XP7 VDDA VSS VRST SLA PD7 RSTL RSTD SHL SHD napix_pixel
* row 2
XP8 VDDA VSS VRST SLA PD8 RSTL RSTD SHL SHD napix_pixel
XP9 VDDA VSS VRST SLA PD9 RSTL RSTD SHL SHD napix_pixel
XP10 VDDA VSS VRST SLA PD10 RSTL RSTD SHL SHD napix_pixel
XP11 VDDA VSS VRST SLA PD11 RSTL RSTD SHL SHD napix_pixel
* row 3
XP12 VDDA VSS VRST SLA PD12 RSTL RSTD SHL SHD napix_pixel
XP13 VDDA VSS VRST SLA PD13 RSTL RSTD SHL SHD napix_pixel
XP14 VDDA VSS VRST SLA PD14 RSTL RSTD SHL SHD napix_pixel
XP15 VDDA VSS VRST SLA PD15 RSTL RSTD SHL SHD napix_pixel
* dummy gate drivers
* The dummies are driven from the switch lines through three inverters, so that a dummy turns on
* only after its switch has turned off and takes back charge from the storage node alone.
XMNR1 R1 RSTL VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ smallest, a delay stage
XMPR1 R1 RSTL VDDA VDDA sg13_hv_pmos w=1u l=0.4u
XMNR2 R2 R1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMPR2 R2 R1 VDDA VDDA sg13_hv_pmos w=1u l=0.4u
XMNR3 RSTD R2 VSS VSS sg13_hv_nmos w=1u l=0.45u $ drives 16 dummy gates and the tile's line
XMPR3 RSTD R2 VDDA VDDA sg13_hv_pmos w=2u l=0.4u
XMNS1 S1 SHL VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMPS1 S1 SHL VDDA VDDA sg13_hv_pmos w=1u l=0.4u
XMNS2 S2 S1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMPS2 S2 S1 VDDA VDDA sg13_hv_pmos w=1u l=0.4u
XMNS3 SHD S2 VSS VSS sg13_hv_nmos w=1u l=0.45u
XMPS3 SHD S2 VDDA VDDA sg13_hv_pmos w=2u l=0.4u
.ends napix_tile
