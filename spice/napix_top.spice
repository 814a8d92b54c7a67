* napix macro
.include spice/napix_logic.spice
.include spice/napix_shift_up.spice
.include spice/napix_shift_down.spice
.include spice/napix_bias.spice
.include spice/napix_vref.spice
.include spice/napix_array.spice
.include spice/napix_converter.spice
.subckt napix_top VDDA VDDD VSS IREF CLK RST_N PDN FAST
+ EXP0 EXP1 EXP2 EXP3 EXP4 EXP5 EXP6 EXP7 EXP8
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 VALID READY
+ PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 PD9 PD10 PD11 PD12 PD13 PD14 PD15
+ PD16 PD17 PD18 PD19 PD20 PD21 PD22 PD23 PD24 PD25 PD26 PD27 PD28 PD29 PD30 PD31
+ PD32 PD33 PD34 PD35 PD36 PD37 PD38 PD39 PD40 PD41 PD42 PD43 PD44 PD45 PD46 PD47
+ PD48 PD49 PD50 PD51 PD52 PD53 PD54 PD55 PD56 PD57 PD58 PD59 PD60 PD61 PD62 PD63
* sequencing logic
XLOGIC VDDD VSS CLK RST_N PDN FAST CMP EXP0 EXP1 EXP2 EXP3 EXP4 EXP5 EXP6 EXP7 EXP8
+ RST SH AZ INT DEINT PDA READY VALID CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 napix_logic
* level shifters
XUPRST VDDA VDDD VSS RST RSTH RSTL napix_shift_up
XUPSH VDDA VDDD VSS SH SHH SHL napix_shift_up
XUPAZ VDDA VDDD VSS AZ AZH AZL napix_shift_up
XUPINT VDDA VDDD VSS INT INTH INTL napix_shift_up
XUPDEINT VDDA VDDD VSS DEINT DEINTH DEINTL napix_shift_up
XUPPD VDDA VDDD VSS PDA PDH PDL napix_shift_up
XDNCMP VDDA VDDD VSS CMPA CMP napix_shift_down
* references
XBIAS VDDA VSS IREF PDH PDL VRST SLA IDEINT IBINT IBCMP napix_bias
XVREF VDDA VSS PDH PDL VCM napix_vref
* pixels and converter
XARRAY VDDA VSS VRST SLA RSTL SHL
+ PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 PD9 PD10 PD11 PD12 PD13 PD14 PD15
+ PD16 PD17 PD18 PD19 PD20 PD21 PD22 PD23 PD24 PD25 PD26 PD27 PD28 PD29 PD30 PD31
+ PD32 PD33 PD34 PD35 PD36 PD37 PD38 PD39 PD40 PD41 PD42 PD43 PD44 PD45 PD46 PD47
+ PD48 PD49 PD50 PD51 PD52 PD53 PD54 PD55 PD56 PD57 PD58 PD59 PD60 PD61 PD62 PD63 napix_array
XCONV VDDA VSS VCM SLA IDEINT IBINT IBCMP AZH AZL INTH INTL DEINTH DEINTL PDH PDL CMPA napix_converter
* estimated wire load between the blocks
XCWI IDEINT VSS cparasitic c=20f $ sink strap from the bias block to the steering block
.ends napix_top
