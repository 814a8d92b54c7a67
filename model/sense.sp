napix model sense-node drop and pedestal
* Isolated pixels, a tile lit at a spread of levels and a dark tile, exposed for a length that no judged
* frame uses, with the frame's reset, isolate, exposure and hold edges through the level shifters.
.include @HEADER@
.include @NETLIST@
.include $ROOT/tb/photodiode.spice
.include $ROOT/tb/reference.spice
.param tclk=50n
.param tisolate=1.5u tstart='tisolate+10*tclk' tfreeze='tisolate+@EXPCLOCKS@*tclk'

* supplies and reference
VVDDA vdda 0 {vdd}
VVDDD vddd 0 {vddd}
XREF vdda irefd iref napix_reference
IREF irefd 0 10u

* reset and shutter at logic level: reset, isolate, exposure, hold
VRST rsts 0 PWL(0 {vddd} {tstart-tclk} {vddd} {tstart-tclk+1n} 0)
RRST rsts rst 1k
VSH shs 0 PWL(0 {vddd} {tisolate} {vddd} {tisolate+1n} 0 {tstart} 0 {tstart+1n} {vddd} {tfreeze} {vddd} {tfreeze+1n} 0)
RSH shs sh 1k
XUPRST vdda vddd 0 rst rsth rstl napix_shift_up
XUPSH vdda vddd 0 sh shh shl napix_shift_up

* bias and VCM, with the line held at VCM as the integrator holds it
XBIAS vdda 0 iref 0 vdda vrst sla ideint ibint ibcmp napix_bias
XVREF vdda 0 0 vdda vcm napix_vref
EHOLD hold 0 vcm 0 1
VPSLA sla hold 0
VPDEINT hold ideint 0
XLOADINT ibint ibint 0 0 sg13_hv_nmos w=2u l=1u
XLOADCMP ibcmp ibcmp 0 0 sg13_hv_nmos w=2u l=1u

* photocurrents in nA
@PHOTODIODES@

* the array of napix_array, tiles placed here so that their storage nodes can be probed
XT0 vdda 0 vrst sla rstl shl pd0 pd1 pd2 pd3 pd8 pd9 pd10 pd11 pd16 pd17 pd18 pd19 pd24 pd25 pd26 pd27 napix_tile
XT1 vdda 0 vrst sla rstl shl pd4 pd5 pd6 pd7 pd12 pd13 pd14 pd15 pd20 pd21 pd22 pd23 pd28 pd29 pd30 pd31 napix_tile
XT2 vdda 0 vrst sla rstl shl pd32 pd33 pd34 pd35 pd40 pd41 pd42 pd43 pd48 pd49 pd50 pd51 pd56 pd57 pd58 pd59 napix_tile
XT3 vdda 0 vrst sla rstl shl pd36 pd37 pd38 pd39 pd44 pd45 pd46 pd47 pd52 pd53 pd54 pd55 pd60 pd61 pd62 pd63 napix_tile
XCWL sla 0 cparasitic c=60f
XCWR vrst 0 cparasitic c=60f
XCWRSTL rstl 0 cparasitic c=60f
XCWSHL shl 0 cparasitic c=60f

.control
set num_threads=1
save @SAVES@
tran 5n @TSTOP@ 0 5n
@MEASURES@
rusage all
.endc
.end
