napix 16 by 16 study, simulator cost of 16 tiles
* The study's bias block and 16 drawn tiles lit at 1 nA a pixel, through a reset, an Isolate phase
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
XUNITS vrst vrst vdda vdda sg13_hv_pmos w=0.5u l=2u m=0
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
XT4 vdda 0 vrst line rstl shl pd4_0 pd4_1 pd4_2 pd4_3 pd4_4 pd4_5 pd4_6 pd4_7 pd4_8 pd4_9 pd4_10 pd4_11 pd4_12 pd4_13 pd4_14 pd4_15 napix_tile
XPD4_0 pd4_0 0 level napix_photodiode
XPD4_1 pd4_1 0 level napix_photodiode
XPD4_2 pd4_2 0 level napix_photodiode
XPD4_3 pd4_3 0 level napix_photodiode
XPD4_4 pd4_4 0 level napix_photodiode
XPD4_5 pd4_5 0 level napix_photodiode
XPD4_6 pd4_6 0 level napix_photodiode
XPD4_7 pd4_7 0 level napix_photodiode
XPD4_8 pd4_8 0 level napix_photodiode
XPD4_9 pd4_9 0 level napix_photodiode
XPD4_10 pd4_10 0 level napix_photodiode
XPD4_11 pd4_11 0 level napix_photodiode
XPD4_12 pd4_12 0 level napix_photodiode
XPD4_13 pd4_13 0 level napix_photodiode
XPD4_14 pd4_14 0 level napix_photodiode
XPD4_15 pd4_15 0 level napix_photodiode
XT5 vdda 0 vrst line rstl shl pd5_0 pd5_1 pd5_2 pd5_3 pd5_4 pd5_5 pd5_6 pd5_7 pd5_8 pd5_9 pd5_10 pd5_11 pd5_12 pd5_13 pd5_14 pd5_15 napix_tile
XPD5_0 pd5_0 0 level napix_photodiode
XPD5_1 pd5_1 0 level napix_photodiode
XPD5_2 pd5_2 0 level napix_photodiode
XPD5_3 pd5_3 0 level napix_photodiode
XPD5_4 pd5_4 0 level napix_photodiode
XPD5_5 pd5_5 0 level napix_photodiode
XPD5_6 pd5_6 0 level napix_photodiode
XPD5_7 pd5_7 0 level napix_photodiode
XPD5_8 pd5_8 0 level napix_photodiode
XPD5_9 pd5_9 0 level napix_photodiode
XPD5_10 pd5_10 0 level napix_photodiode
XPD5_11 pd5_11 0 level napix_photodiode
XPD5_12 pd5_12 0 level napix_photodiode
XPD5_13 pd5_13 0 level napix_photodiode
XPD5_14 pd5_14 0 level napix_photodiode
XPD5_15 pd5_15 0 level napix_photodiode
XT6 vdda 0 vrst line rstl shl pd6_0 pd6_1 pd6_2 pd6_3 pd6_4 pd6_5 pd6_6 pd6_7 pd6_8 pd6_9 pd6_10 pd6_11 pd6_12 pd6_13 pd6_14 pd6_15 napix_tile
XPD6_0 pd6_0 0 level napix_photodiode
XPD6_1 pd6_1 0 level napix_photodiode
XPD6_2 pd6_2 0 level napix_photodiode
XPD6_3 pd6_3 0 level napix_photodiode
XPD6_4 pd6_4 0 level napix_photodiode
XPD6_5 pd6_5 0 level napix_photodiode
XPD6_6 pd6_6 0 level napix_photodiode
XPD6_7 pd6_7 0 level napix_photodiode
XPD6_8 pd6_8 0 level napix_photodiode
XPD6_9 pd6_9 0 level napix_photodiode
XPD6_10 pd6_10 0 level napix_photodiode
XPD6_11 pd6_11 0 level napix_photodiode
XPD6_12 pd6_12 0 level napix_photodiode
XPD6_13 pd6_13 0 level napix_photodiode
XPD6_14 pd6_14 0 level napix_photodiode
XPD6_15 pd6_15 0 level napix_photodiode
XT7 vdda 0 vrst line rstl shl pd7_0 pd7_1 pd7_2 pd7_3 pd7_4 pd7_5 pd7_6 pd7_7 pd7_8 pd7_9 pd7_10 pd7_11 pd7_12 pd7_13 pd7_14 pd7_15 napix_tile
XPD7_0 pd7_0 0 level napix_photodiode
XPD7_1 pd7_1 0 level napix_photodiode
XPD7_2 pd7_2 0 level napix_photodiode
XPD7_3 pd7_3 0 level napix_photodiode
XPD7_4 pd7_4 0 level napix_photodiode
XPD7_5 pd7_5 0 level napix_photodiode
XPD7_6 pd7_6 0 level napix_photodiode
XPD7_7 pd7_7 0 level napix_photodiode
XPD7_8 pd7_8 0 level napix_photodiode
XPD7_9 pd7_9 0 level napix_photodiode
XPD7_10 pd7_10 0 level napix_photodiode
XPD7_11 pd7_11 0 level napix_photodiode
XPD7_12 pd7_12 0 level napix_photodiode
XPD7_13 pd7_13 0 level napix_photodiode
XPD7_14 pd7_14 0 level napix_photodiode
XPD7_15 pd7_15 0 level napix_photodiode
XT8 vdda 0 vrst line rstl shl pd8_0 pd8_1 pd8_2 pd8_3 pd8_4 pd8_5 pd8_6 pd8_7 pd8_8 pd8_9 pd8_10 pd8_11 pd8_12 pd8_13 pd8_14 pd8_15 napix_tile
XPD8_0 pd8_0 0 level napix_photodiode
XPD8_1 pd8_1 0 level napix_photodiode
XPD8_2 pd8_2 0 level napix_photodiode
XPD8_3 pd8_3 0 level napix_photodiode
XPD8_4 pd8_4 0 level napix_photodiode
XPD8_5 pd8_5 0 level napix_photodiode
XPD8_6 pd8_6 0 level napix_photodiode
XPD8_7 pd8_7 0 level napix_photodiode
XPD8_8 pd8_8 0 level napix_photodiode
XPD8_9 pd8_9 0 level napix_photodiode
XPD8_10 pd8_10 0 level napix_photodiode
XPD8_11 pd8_11 0 level napix_photodiode
XPD8_12 pd8_12 0 level napix_photodiode
XPD8_13 pd8_13 0 level napix_photodiode
XPD8_14 pd8_14 0 level napix_photodiode
XPD8_15 pd8_15 0 level napix_photodiode
XT9 vdda 0 vrst line rstl shl pd9_0 pd9_1 pd9_2 pd9_3 pd9_4 pd9_5 pd9_6 pd9_7 pd9_8 pd9_9 pd9_10 pd9_11 pd9_12 pd9_13 pd9_14 pd9_15 napix_tile
XPD9_0 pd9_0 0 level napix_photodiode
XPD9_1 pd9_1 0 level napix_photodiode
XPD9_2 pd9_2 0 level napix_photodiode
XPD9_3 pd9_3 0 level napix_photodiode
XPD9_4 pd9_4 0 level napix_photodiode
XPD9_5 pd9_5 0 level napix_photodiode
XPD9_6 pd9_6 0 level napix_photodiode
XPD9_7 pd9_7 0 level napix_photodiode
XPD9_8 pd9_8 0 level napix_photodiode
XPD9_9 pd9_9 0 level napix_photodiode
XPD9_10 pd9_10 0 level napix_photodiode
XPD9_11 pd9_11 0 level napix_photodiode
XPD9_12 pd9_12 0 level napix_photodiode
XPD9_13 pd9_13 0 level napix_photodiode
XPD9_14 pd9_14 0 level napix_photodiode
XPD9_15 pd9_15 0 level napix_photodiode
XT10 vdda 0 vrst line rstl shl pd10_0 pd10_1 pd10_2 pd10_3 pd10_4 pd10_5 pd10_6 pd10_7 pd10_8 pd10_9 pd10_10 pd10_11 pd10_12 pd10_13 pd10_14 pd10_15 napix_tile
XPD10_0 pd10_0 0 level napix_photodiode
XPD10_1 pd10_1 0 level napix_photodiode
XPD10_2 pd10_2 0 level napix_photodiode
XPD10_3 pd10_3 0 level napix_photodiode
XPD10_4 pd10_4 0 level napix_photodiode
XPD10_5 pd10_5 0 level napix_photodiode
XPD10_6 pd10_6 0 level napix_photodiode
XPD10_7 pd10_7 0 level napix_photodiode
XPD10_8 pd10_8 0 level napix_photodiode
XPD10_9 pd10_9 0 level napix_photodiode
XPD10_10 pd10_10 0 level napix_photodiode
XPD10_11 pd10_11 0 level napix_photodiode
XPD10_12 pd10_12 0 level napix_photodiode
XPD10_13 pd10_13 0 level napix_photodiode
XPD10_14 pd10_14 0 level napix_photodiode
XPD10_15 pd10_15 0 level napix_photodiode
XT11 vdda 0 vrst line rstl shl pd11_0 pd11_1 pd11_2 pd11_3 pd11_4 pd11_5 pd11_6 pd11_7 pd11_8 pd11_9 pd11_10 pd11_11 pd11_12 pd11_13 pd11_14 pd11_15 napix_tile
XPD11_0 pd11_0 0 level napix_photodiode
XPD11_1 pd11_1 0 level napix_photodiode
XPD11_2 pd11_2 0 level napix_photodiode
XPD11_3 pd11_3 0 level napix_photodiode
XPD11_4 pd11_4 0 level napix_photodiode
XPD11_5 pd11_5 0 level napix_photodiode
XPD11_6 pd11_6 0 level napix_photodiode
XPD11_7 pd11_7 0 level napix_photodiode
XPD11_8 pd11_8 0 level napix_photodiode
XPD11_9 pd11_9 0 level napix_photodiode
XPD11_10 pd11_10 0 level napix_photodiode
XPD11_11 pd11_11 0 level napix_photodiode
XPD11_12 pd11_12 0 level napix_photodiode
XPD11_13 pd11_13 0 level napix_photodiode
XPD11_14 pd11_14 0 level napix_photodiode
XPD11_15 pd11_15 0 level napix_photodiode
XT12 vdda 0 vrst line rstl shl pd12_0 pd12_1 pd12_2 pd12_3 pd12_4 pd12_5 pd12_6 pd12_7 pd12_8 pd12_9 pd12_10 pd12_11 pd12_12 pd12_13 pd12_14 pd12_15 napix_tile
XPD12_0 pd12_0 0 level napix_photodiode
XPD12_1 pd12_1 0 level napix_photodiode
XPD12_2 pd12_2 0 level napix_photodiode
XPD12_3 pd12_3 0 level napix_photodiode
XPD12_4 pd12_4 0 level napix_photodiode
XPD12_5 pd12_5 0 level napix_photodiode
XPD12_6 pd12_6 0 level napix_photodiode
XPD12_7 pd12_7 0 level napix_photodiode
XPD12_8 pd12_8 0 level napix_photodiode
XPD12_9 pd12_9 0 level napix_photodiode
XPD12_10 pd12_10 0 level napix_photodiode
XPD12_11 pd12_11 0 level napix_photodiode
XPD12_12 pd12_12 0 level napix_photodiode
XPD12_13 pd12_13 0 level napix_photodiode
XPD12_14 pd12_14 0 level napix_photodiode
XPD12_15 pd12_15 0 level napix_photodiode
XT13 vdda 0 vrst line rstl shl pd13_0 pd13_1 pd13_2 pd13_3 pd13_4 pd13_5 pd13_6 pd13_7 pd13_8 pd13_9 pd13_10 pd13_11 pd13_12 pd13_13 pd13_14 pd13_15 napix_tile
XPD13_0 pd13_0 0 level napix_photodiode
XPD13_1 pd13_1 0 level napix_photodiode
XPD13_2 pd13_2 0 level napix_photodiode
XPD13_3 pd13_3 0 level napix_photodiode
XPD13_4 pd13_4 0 level napix_photodiode
XPD13_5 pd13_5 0 level napix_photodiode
XPD13_6 pd13_6 0 level napix_photodiode
XPD13_7 pd13_7 0 level napix_photodiode
XPD13_8 pd13_8 0 level napix_photodiode
XPD13_9 pd13_9 0 level napix_photodiode
XPD13_10 pd13_10 0 level napix_photodiode
XPD13_11 pd13_11 0 level napix_photodiode
XPD13_12 pd13_12 0 level napix_photodiode
XPD13_13 pd13_13 0 level napix_photodiode
XPD13_14 pd13_14 0 level napix_photodiode
XPD13_15 pd13_15 0 level napix_photodiode
XT14 vdda 0 vrst line rstl shl pd14_0 pd14_1 pd14_2 pd14_3 pd14_4 pd14_5 pd14_6 pd14_7 pd14_8 pd14_9 pd14_10 pd14_11 pd14_12 pd14_13 pd14_14 pd14_15 napix_tile
XPD14_0 pd14_0 0 level napix_photodiode
XPD14_1 pd14_1 0 level napix_photodiode
XPD14_2 pd14_2 0 level napix_photodiode
XPD14_3 pd14_3 0 level napix_photodiode
XPD14_4 pd14_4 0 level napix_photodiode
XPD14_5 pd14_5 0 level napix_photodiode
XPD14_6 pd14_6 0 level napix_photodiode
XPD14_7 pd14_7 0 level napix_photodiode
XPD14_8 pd14_8 0 level napix_photodiode
XPD14_9 pd14_9 0 level napix_photodiode
XPD14_10 pd14_10 0 level napix_photodiode
XPD14_11 pd14_11 0 level napix_photodiode
XPD14_12 pd14_12 0 level napix_photodiode
XPD14_13 pd14_13 0 level napix_photodiode
XPD14_14 pd14_14 0 level napix_photodiode
XPD14_15 pd14_15 0 level napix_photodiode
XT15 vdda 0 vrst line rstl shl pd15_0 pd15_1 pd15_2 pd15_3 pd15_4 pd15_5 pd15_6 pd15_7 pd15_8 pd15_9 pd15_10 pd15_11 pd15_12 pd15_13 pd15_14 pd15_15 napix_tile
XPD15_0 pd15_0 0 level napix_photodiode
XPD15_1 pd15_1 0 level napix_photodiode
XPD15_2 pd15_2 0 level napix_photodiode
XPD15_3 pd15_3 0 level napix_photodiode
XPD15_4 pd15_4 0 level napix_photodiode
XPD15_5 pd15_5 0 level napix_photodiode
XPD15_6 pd15_6 0 level napix_photodiode
XPD15_7 pd15_7 0 level napix_photodiode
XPD15_8 pd15_8 0 level napix_photodiode
XPD15_9 pd15_9 0 level napix_photodiode
XPD15_10 pd15_10 0 level napix_photodiode
XPD15_11 pd15_11 0 level napix_photodiode
XPD15_12 pd15_12 0 level napix_photodiode
XPD15_13 pd15_13 0 level napix_photodiode
XPD15_14 pd15_14 0 level napix_photodiode
XPD15_15 pd15_15 0 level napix_photodiode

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
