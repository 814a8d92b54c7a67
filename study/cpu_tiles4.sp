napix 16 by 16 study, simulator cost of 4 tiles
* The study's bias block and 4 drawn tiles lit at 1 nA a pixel, through a reset, an Isolate phase
* and the start of an exposure, with the whole-macro runs' 5 ns step cap. The run's analysis time and
* iterations against those of the other tile count give the cost of a tile in a frame.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/tb/reference.spice
.include @ROOT@/tb/photodiode.spice
.include @ROOT@/study/napix_bias16.spice

* supply, reference and bias
VVDDA vdda 0 {vdd}
XREF vdda irefd iref napix_reference
IREF irefd 0 10u
XBIAS vdda 0 iref 0 vdda vrst ideint ibint ibcmp nbgq ncas napix_bias16
XLOADINT ibint ibint 0 0 sg13_hv_nmos w=2u l=1u
XLOADCMP ibcmp ibcmp 0 0 sg13_hv_nmos w=2u l=1u
XUNITS vrst vrst vdda vdda sg13_hv_pmos w=0.5u l=2u m=768
VHOLD hold 0 {0.6*vdd}
VPLINE hold line 0
VPDEINT hold ideint 0

* reset, isolate and expose
VRSTL rstl 0 PWL(0 0 1.5u 0 1.502u {vdd})
VSHL shl 0 PWL(0 0 1u 0 1.002u {vdd} 1.55u {vdd} 1.552u 0)
VLEVEL level 0 1

* tiles
XT0 vdda 0 vrst line rstl shl pd0_0 pd0_1 pd0_2 pd0_3 pd0_4 pd0_5 pd0_6 pd0_7 pd0_8 pd0_9 pd0_10 pd0_11 pd0_12 pd0_13 pd0_14 pd0_15 napix_tile
XPD0_0 pd0_0 0 level napix_photodiode
XPD0_1 pd0_1 0 level napix_photodiode
XPD0_2 pd0_2 0 level napix_photodiode
XPD0_3 pd0_3 0 level napix_photodiode
XPD0_4 pd0_4 0 level napix_photodiode
XPD0_5 pd0_5 0 level napix_photodiode
XPD0_6 pd0_6 0 level napix_photodiode
XPD0_7 pd0_7 0 level napix_photodiode
XPD0_8 pd0_8 0 level napix_photodiode
XPD0_9 pd0_9 0 level napix_photodiode
XPD0_10 pd0_10 0 level napix_photodiode
XPD0_11 pd0_11 0 level napix_photodiode
XPD0_12 pd0_12 0 level napix_photodiode
XPD0_13 pd0_13 0 level napix_photodiode
XPD0_14 pd0_14 0 level napix_photodiode
XPD0_15 pd0_15 0 level napix_photodiode
XT1 vdda 0 vrst line rstl shl pd1_0 pd1_1 pd1_2 pd1_3 pd1_4 pd1_5 pd1_6 pd1_7 pd1_8 pd1_9 pd1_10 pd1_11 pd1_12 pd1_13 pd1_14 pd1_15 napix_tile
XPD1_0 pd1_0 0 level napix_photodiode
XPD1_1 pd1_1 0 level napix_photodiode
XPD1_2 pd1_2 0 level napix_photodiode
XPD1_3 pd1_3 0 level napix_photodiode
XPD1_4 pd1_4 0 level napix_photodiode
XPD1_5 pd1_5 0 level napix_photodiode
XPD1_6 pd1_6 0 level napix_photodiode
XPD1_7 pd1_7 0 level napix_photodiode
XPD1_8 pd1_8 0 level napix_photodiode
XPD1_9 pd1_9 0 level napix_photodiode
XPD1_10 pd1_10 0 level napix_photodiode
XPD1_11 pd1_11 0 level napix_photodiode
XPD1_12 pd1_12 0 level napix_photodiode
XPD1_13 pd1_13 0 level napix_photodiode
XPD1_14 pd1_14 0 level napix_photodiode
XPD1_15 pd1_15 0 level napix_photodiode
XT2 vdda 0 vrst line rstl shl pd2_0 pd2_1 pd2_2 pd2_3 pd2_4 pd2_5 pd2_6 pd2_7 pd2_8 pd2_9 pd2_10 pd2_11 pd2_12 pd2_13 pd2_14 pd2_15 napix_tile
XPD2_0 pd2_0 0 level napix_photodiode
XPD2_1 pd2_1 0 level napix_photodiode
XPD2_2 pd2_2 0 level napix_photodiode
XPD2_3 pd2_3 0 level napix_photodiode
XPD2_4 pd2_4 0 level napix_photodiode
XPD2_5 pd2_5 0 level napix_photodiode
XPD2_6 pd2_6 0 level napix_photodiode
XPD2_7 pd2_7 0 level napix_photodiode
XPD2_8 pd2_8 0 level napix_photodiode
XPD2_9 pd2_9 0 level napix_photodiode
XPD2_10 pd2_10 0 level napix_photodiode
XPD2_11 pd2_11 0 level napix_photodiode
XPD2_12 pd2_12 0 level napix_photodiode
XPD2_13 pd2_13 0 level napix_photodiode
XPD2_14 pd2_14 0 level napix_photodiode
XPD2_15 pd2_15 0 level napix_photodiode
XT3 vdda 0 vrst line rstl shl pd3_0 pd3_1 pd3_2 pd3_3 pd3_4 pd3_5 pd3_6 pd3_7 pd3_8 pd3_9 pd3_10 pd3_11 pd3_12 pd3_13 pd3_14 pd3_15 napix_tile
XPD3_0 pd3_0 0 level napix_photodiode
XPD3_1 pd3_1 0 level napix_photodiode
XPD3_2 pd3_2 0 level napix_photodiode
XPD3_3 pd3_3 0 level napix_photodiode
XPD3_4 pd3_4 0 level napix_photodiode
XPD3_5 pd3_5 0 level napix_photodiode
XPD3_6 pd3_6 0 level napix_photodiode
XPD3_7 pd3_7 0 level napix_photodiode
XPD3_8 pd3_8 0 level napix_photodiode
XPD3_9 pd3_9 0 level napix_photodiode
XPD3_10 pd3_10 0 level napix_photodiode
XPD3_11 pd3_11 0 level napix_photodiode
XPD3_12 pd3_12 0 level napix_photodiode
XPD3_13 pd3_13 0 level napix_photodiode
XPD3_14 pd3_14 0 level napix_photodiode
XPD3_15 pd3_15 0 level napix_photodiode

.save i(vpline)
.tran 1n 3u 0 5n

.control
set num_threads=1
run
meas tran line_na avg i(vpline) from=2.9u to=3u
let line_na = -line_na*1e9
echo "figure line_na = $&line_na"
rusage totiter
rusage time
echo "deck complete"
.endc
.end
