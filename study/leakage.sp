napix 16 by 16 study, leakage over a 20 us exposure
* A dark drawn tile with the bench photodiodes, reset and then exposed for 400 clocks, so that its
* storage nodes and line current show what leaks in the longest exposure. Two window switches show
* the leakage of an open switch: a deselected tile's switch between the line and the dump level,
* and a selected tile's dump switch between the tile at VCM and the dump.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/tb/reference.spice
.include @ROOT@/tb/photodiode.spice
.include @ROOT@/study/napix_bias16.spice
.include @ROOT@/study/napix_window.spice
* The header's rshunt of 1e13 ohm alone pulls a storage node by about 0.3 pA, so it is raised here.
.option rshunt=1e18
.param tiso=1.0u trelease=1.5u tstart=1.55u texp=20u tend='tstart+texp' tstop='tend+3.45u'

* supply, reference and bias
VVDDA vdda 0 {vdd}
XREF vdda irefd iref napix_reference
IREF irefd 0 10u
XBIAS vdda 0 iref 0 vdda vrstb ideint ibint ibcmp nbgq ncas napix_bias16
XLOADINT ibint ibint 0 0 sg13_hv_nmos w=2u l=1u
XLOADCMP ibcmp ibcmp 0 0 sg13_hv_nmos w=2u l=1u
VHOLD hold 0 {0.6*vdd}
VPDEINT hold ideint 0
VDUMP dump 0 1.0

* dark tile on its own reference units at 3.9 nA each
IVRST vrst 0 250n
VRSTL rstl 0 PWL(0 0 {trelease} 0 {trelease+2n} {vdd})
VSHL shl 0 PWL(0 0 {tiso} 0 {tiso+2n} {vdd} {tstart} {vdd} {tstart+2n} 0 {tend} 0 {tend+2n} {vdd})
VLEVEL level 0 0
XT vdda 0 vrst sla rstl shl pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 napix_tile
XPD0 pd0 0 level napix_photodiode
XPD1 pd1 0 level napix_photodiode
XPD2 pd2 0 level napix_photodiode
XPD3 pd3 0 level napix_photodiode
XPD4 pd4 0 level napix_photodiode
XPD5 pd5 0 level napix_photodiode
XPD6 pd6 0 level napix_photodiode
XPD7 pd7 0 level napix_photodiode
XPD8 pd8 0 level napix_photodiode
XPD9 pd9 0 level napix_photodiode
XPD10 pd10 0 level napix_photodiode
XPD11 pd11 0 level napix_photodiode
XPD12 pd12 0 level napix_photodiode
XPD13 pd13 0 level napix_photodiode
XPD14 pd14 0 level napix_photodiode
XPD15 pd15 0 level napix_photodiode
VPSLA hold sla 0

* deselected tile's switch: tile side at the dump level, line at VCM
VTD td 0 1.0
VPLD hold ld 0
XWD vdda 0 td ld dump 0 vdda nbgq ncas napix_window

* selected tile's dump switch: tile side at VCM, dump through its own probe
VTS ts 0 {0.6*vdd}
VPDS dumps ds 0
VDUMPS dumps 0 1.0
XWS vdda 0 ts hold ds vdda 0 nbgq ncas napix_window

.save v(xt.xp0_s) v(xt.xp5_s) v(xt.xp15_s) i(vpsla) i(vpld) i(vpds) i(vpdeint)
.tran 10n {tstop}

.control
set num_threads=1
run
meas tran ideint avg i(vpdeint) from=1u to=24u
let lsb_na = ideint*1e9/64

* storage nodes and line current from the start of the exposure to its end
meas tran s0_start find v(xt.xp0_s) at=2.0e-6
meas tran s0_end find v(xt.xp0_s) at=21.5e-6
meas tran s5_start find v(xt.xp5_s) at=2.0e-6
meas tran s5_end find v(xt.xp5_s) at=21.5e-6
meas tran s15_start find v(xt.xp15_s) at=2.0e-6
meas tran s15_end find v(xt.xp15_s) at=21.5e-6
meas tran line_start avg i(vpsla) from=1.9e-6 to=2.1e-6
meas tran line_end avg i(vpsla) from=21.4e-6 to=21.5e-6
let droop0_mv = (s0_start - s0_end)*1e3
let droop5_mv = (s5_start - s5_end)*1e3
let droop15_mv = (s15_start - s15_end)*1e3
let tile_shift_na = -(line_end - line_start)*1e9
let array_shift_lsb = 16*tile_shift_na/lsb_na

* open switches, averaged over the run
meas tran open_line avg i(vpld) from=1u to=24u
meas tran open_dump avg i(vpds) from=1u to=24u
let open_line_pa = open_line*1e12
let open_dump_pa = open_dump*1e12
let open_line_lsb = 15*open_line*1e9/lsb_na
let open_dump_lsb = 16*open_dump*1e9/lsb_na

echo "figure droop0_mv = $&droop0_mv"
echo "figure droop5_mv = $&droop5_mv"
echo "figure droop15_mv = $&droop15_mv"
echo "figure tile_shift_na = $&tile_shift_na"
echo "figure array_shift_lsb = $&array_shift_lsb"
echo "figure open_line_pa = $&open_line_pa"
echo "figure open_dump_pa = $&open_dump_pa"
echo "figure open_line_lsb = $&open_line_lsb"
echo "figure open_dump_lsb = $&open_dump_lsb"
rusage time
echo "deck complete"
.endc
.end
