* napix 8 by 8 pixel array
.include spice/napix_tile.spice
.subckt napix_array VDDA VSS VRST SLA RSTL SHL
+ PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 PD9 PD10 PD11 PD12 PD13 PD14 PD15
+ PD16 PD17 PD18 PD19 PD20 PD21 PD22 PD23 PD24 PD25 PD26 PD27 PD28 PD29 PD30 PD31
+ PD32 PD33 PD34 PD35 PD36 PD37 PD38 PD39 PD40 PD41 PD42 PD43 PD44 PD45 PD46 PD47
+ PD48 PD49 PD50 PD51 PD52 PD53 PD54 PD55 PD56 PD57 PD58 PD59 PD60 PD61 PD62 PD63
* tiles: top left, top right, bottom left, bottom right
XT0 VDDA VSS VRST SLA RSTL SHL PD0 PD1 PD2 PD3 PD8 PD9 PD10 PD11 PD16 PD17 PD18 PD19 PD24 PD25 PD26 PD27 napix_tile
XT1 VDDA VSS VRST SLA RSTL SHL PD4 PD5 PD6 PD7 PD12 PD13 PD14 PD15 PD20 PD21 PD22 PD23 PD28 PD29 PD30 PD31 napix_tile
XT2 VDDA VSS VRST SLA RSTL SHL PD32 PD33 PD34 PD35 PD40 PD41 PD42 PD43 PD48 PD49 PD50 PD51 PD56 PD57 PD58 PD59 napix_tile
XT3 VDDA VSS VRST SLA RSTL SHL PD36 PD37 PD38 PD39 PD44 PD45 PD46 PD47 PD52 PD53 PD54 PD55 PD60 PD61 PD62 PD63 napix_tile
* line wiring between tiles
XCWL SLA VSS cparasitic c=60f $ summing line spine to the converter
XCWR VRST VSS cparasitic c=60f $ reference line spine to the bias block
XCWRSTL RSTL VSS cparasitic c=60f $ control line spine from the shifters
XCWSHL SHL VSS cparasitic c=60f $ control line spine from the shifters
.ends napix_array
