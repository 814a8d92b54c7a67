napix pixel current at a 0.6 V drop
* One pixel of the first tile lit at 16 nA for the exposure nearest a 0.6 V drop; the whole array loads
* the reference line
.include spice/napix_tile.spice
.include spice/napix_bias.spice
.include spice/napix_vref.spice
.include spice/napix_integrator.spice
.include spice/napix_shift_up.spice
.include tb/photodiode.spice
.include tb/reference.spice
.param tclk=50n
.param tisolate=1.5u tstart='tisolate+10*tclk'
.param expclocks=90 tfreeze='tisolate+expclocks*tclk'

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

* bias, VCM and the integrator in auto-zero holding the line
XBIAS vdda 0 iref 0 vdda vrst sla_arr ideint ibint ibcmp napix_bias
XVREF vdda 0 0 vdda vcm napix_vref
VPSLA sla_arr sum 0
XINT vdda 0 vcm sum out vdda 0 ibint 0 vdda napix_integrator
* the unused bias outputs into the loads they see in the macro
VDEINT ideint out 0
XCMPLOAD ibcmp ibcmp 0 0 sg13_hv_nmos w=2u l=1u

* one lit pixel, the rest dark
VLEVEL lit 0 16
VDARK dark 0 0
XPD0 pd0 0 lit napix_photodiode
XPD1 pd1 0 dark napix_photodiode
XPD2 pd2 0 dark napix_photodiode
XPD3 pd3 0 dark napix_photodiode
XPD4 pd4 0 dark napix_photodiode
XPD5 pd5 0 dark napix_photodiode
XPD6 pd6 0 dark napix_photodiode
XPD7 pd7 0 dark napix_photodiode
XPD8 pd8 0 dark napix_photodiode
XPD9 pd9 0 dark napix_photodiode
XPD10 pd10 0 dark napix_photodiode
XPD11 pd11 0 dark napix_photodiode
XPD12 pd12 0 dark napix_photodiode
XPD13 pd13 0 dark napix_photodiode
XPD14 pd14 0 dark napix_photodiode
XPD15 pd15 0 dark napix_photodiode
XPD16 pd16 0 dark napix_photodiode
XPD17 pd17 0 dark napix_photodiode
XPD18 pd18 0 dark napix_photodiode
XPD19 pd19 0 dark napix_photodiode
XPD20 pd20 0 dark napix_photodiode
XPD21 pd21 0 dark napix_photodiode
XPD22 pd22 0 dark napix_photodiode
XPD23 pd23 0 dark napix_photodiode
XPD24 pd24 0 dark napix_photodiode
XPD25 pd25 0 dark napix_photodiode
XPD26 pd26 0 dark napix_photodiode
XPD27 pd27 0 dark napix_photodiode
XPD28 pd28 0 dark napix_photodiode
XPD29 pd29 0 dark napix_photodiode
XPD30 pd30 0 dark napix_photodiode
XPD31 pd31 0 dark napix_photodiode
XPD32 pd32 0 dark napix_photodiode
XPD33 pd33 0 dark napix_photodiode
XPD34 pd34 0 dark napix_photodiode
XPD35 pd35 0 dark napix_photodiode
XPD36 pd36 0 dark napix_photodiode
XPD37 pd37 0 dark napix_photodiode
XPD38 pd38 0 dark napix_photodiode
XPD39 pd39 0 dark napix_photodiode
XPD40 pd40 0 dark napix_photodiode
XPD41 pd41 0 dark napix_photodiode
XPD42 pd42 0 dark napix_photodiode
XPD43 pd43 0 dark napix_photodiode
XPD44 pd44 0 dark napix_photodiode
XPD45 pd45 0 dark napix_photodiode
XPD46 pd46 0 dark napix_photodiode
XPD47 pd47 0 dark napix_photodiode
XPD48 pd48 0 dark napix_photodiode
XPD49 pd49 0 dark napix_photodiode
XPD50 pd50 0 dark napix_photodiode
XPD51 pd51 0 dark napix_photodiode
XPD52 pd52 0 dark napix_photodiode
XPD53 pd53 0 dark napix_photodiode
XPD54 pd54 0 dark napix_photodiode
XPD55 pd55 0 dark napix_photodiode
XPD56 pd56 0 dark napix_photodiode
XPD57 pd57 0 dark napix_photodiode
XPD58 pd58 0 dark napix_photodiode
XPD59 pd59 0 dark napix_photodiode
XPD60 pd60 0 dark napix_photodiode
XPD61 pd61 0 dark napix_photodiode
XPD62 pd62 0 dark napix_photodiode
XPD63 pd63 0 dark napix_photodiode

* the array of napix_array, with its tiles placed here so that the probes below
* reach the storage nodes of an extracted tile as well as of the schematic
XT0 vdda 0 vrst sla_arr rstl shl pd0 pd1 pd2 pd3 pd8 pd9 pd10 pd11 pd16 pd17 pd18 pd19 pd24 pd25 pd26 pd27 napix_tile
XT1 vdda 0 vrst sla_arr rstl shl pd4 pd5 pd6 pd7 pd12 pd13 pd14 pd15 pd20 pd21 pd22 pd23 pd28 pd29 pd30 pd31 napix_tile
XT2 vdda 0 vrst sla_arr rstl shl pd32 pd33 pd34 pd35 pd40 pd41 pd42 pd43 pd48 pd49 pd50 pd51 pd56 pd57 pd58 pd59 napix_tile
XT3 vdda 0 vrst sla_arr rstl shl pd36 pd37 pd38 pd39 pd44 pd45 pd46 pd47 pd52 pd53 pd54 pd55 pd60 pd61 pd62 pd63 napix_tile
* spines between the tiles, as in napix_array
XCWL sla_arr 0 cparasitic c=60f
XCWR vrst 0 cparasitic c=60f
XCWRSTL rstl 0 cparasitic c=60f
XCWSHL shl 0 cparasitic c=60f

.control
save v(xt0.xp0.s) v(xt0.xp1.s) v(vrst) i(vpsla)
let tclk = 50n
let tisolate = 1.5u
let tstart = tisolate + 10*tclk

* find the exposure nearest a 0.6 V drop
* The search keeps the shutter open for 90 clocks and takes the clock at which the lit node passes
* 0.6 V below its reset level. The freeze adds well under a clock's worth of drop.
tran 5n 6.5u
let tbefore = tstart - 2*tclk
meas tran sbefore find v(xt0.xp1.s) at=$&tbefore
let target = sbefore - 0.6
meas tran tcross when v(xt0.xp0.s)=$&target fall=1
let clocks = floor((tcross - tisolate)/tclk + 0.5)
echo "exposure_clocks = $&clocks"
set clocks = "$&clocks"
alterparam expclocks = $clocks
reset

* expose for that many clocks and freeze
setplot const
let tfreeze = tisolate + $clocks*tclk
let tstop = tfreeze + 0.5u
tran 5n $&tstop

* lit pixel: line current at reset and after the freeze
let from = tstart - 4*tclk
let to = tstart - 2*tclk
meas tran ireset avg i(vpsla) from=$&from to=$&to
let from = tfreeze + 0.3u
let to = tfreeze + 0.5u
meas tran ilit avg i(vpsla) from=$&from to=$&to
let current_ua = (ilit - ireset)*1e6
echo "current_ua = $&current_ua"

* dark pixel: storage node from before reset release to after the freeze
let at = tstart - 2*tclk
meas tran sreset find v(xt0.xp1.s) at=$&at
meas tran vrst_v find v(vrst) at=$&at
let at = tfreeze + 0.4u
meas tran sfrozen find v(xt0.xp1.s) at=$&at
meas tran slit find v(xt0.xp0.s) at=$&at
let at = tstart - 0.2*tclk
meas tran sreleased find v(xt0.xp1.s) at=$&at
let at = tfreeze - 0.2*tclk
meas tran sexposed find v(xt0.xp1.s) at=$&at
let reset_pedestal_mv = (sreleased - sreset)*1e3
let freeze_pedestal_mv = (sfrozen - sexposed)*1e3
let pedestal_mv = (sfrozen - sreset)*1e3
let drop_lit_v = sreset - slit
echo "reset_pedestal_mv = $&reset_pedestal_mv"
echo "freeze_pedestal_mv = $&freeze_pedestal_mv"
echo "pedestal_mv = $&pedestal_mv"
echo "drop_lit_v = $&drop_lit_v"
.endc
.end
