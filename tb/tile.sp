napix tile focused and spread exposures
* Two tiles see the same total photocurrent: a 2 by 2 spot at 16 nA a pixel and all 16 pixels at 4 nA,
* for the exposure nearest a 0.6 V drop of the spot. Each tile has the array's reference current density.
.include spice/napix_tile.spice
.include tb/photodiode.spice
.param tclk=50n
.param tisolate=1.5u tstart='tisolate+10*tclk'
.param expclocks=90 tfreeze='tisolate+expclocks*tclk'

* supply and photocurrent levels
VVDDA vdda 0 {vdd}
VSPOT spot 0 16
VSPREAD spread 0 4
VDARK dark 0 0

* reset and shutter lines, active low: reset, isolate, exposure, hold
VRSTL rstls 0 PWL(0 0 {tstart-tclk} 0 {tstart-tclk+1n} {vdd})
RRSTL rstls rstl 1k
VSHL shls 0 PWL(0 0 {tisolate} 0 {tisolate+1n} {vdd} {tstart} {vdd} {tstart+1n} 0 {tfreeze} 0 {tfreeze+1n} {vdd})
RSHL shls shl 1k

* focused tile: pixels 0, 1, 4 and 5 lit, line held at 0.6 VDDA as by the integrator
IVRSTF vrstf 0 0.25u
VPROBEF slaf 0 {0.6*vdd}
XPDF0 pdf0 0 spot napix_photodiode
XPDF1 pdf1 0 spot napix_photodiode
XPDF2 pdf2 0 dark napix_photodiode
XPDF3 pdf3 0 dark napix_photodiode
XPDF4 pdf4 0 spot napix_photodiode
XPDF5 pdf5 0 spot napix_photodiode
XPDF6 pdf6 0 dark napix_photodiode
XPDF7 pdf7 0 dark napix_photodiode
XPDF8 pdf8 0 dark napix_photodiode
XPDF9 pdf9 0 dark napix_photodiode
XPDF10 pdf10 0 dark napix_photodiode
XPDF11 pdf11 0 dark napix_photodiode
XPDF12 pdf12 0 dark napix_photodiode
XPDF13 pdf13 0 dark napix_photodiode
XPDF14 pdf14 0 dark napix_photodiode
XPDF15 pdf15 0 dark napix_photodiode
XFOCUS vdda 0 vrstf slaf rstl shl pdf0 pdf1 pdf2 pdf3 pdf4 pdf5 pdf6 pdf7 pdf8 pdf9 pdf10 pdf11 pdf12 pdf13 pdf14 pdf15 napix_tile

* spread tile: every pixel lit at a quarter of the spot's level
IVRSTS vrsts 0 0.25u
VPROBES slas 0 {0.6*vdd}
XPDS0 pds0 0 spread napix_photodiode
XPDS1 pds1 0 spread napix_photodiode
XPDS2 pds2 0 spread napix_photodiode
XPDS3 pds3 0 spread napix_photodiode
XPDS4 pds4 0 spread napix_photodiode
XPDS5 pds5 0 spread napix_photodiode
XPDS6 pds6 0 spread napix_photodiode
XPDS7 pds7 0 spread napix_photodiode
XPDS8 pds8 0 spread napix_photodiode
XPDS9 pds9 0 spread napix_photodiode
XPDS10 pds10 0 spread napix_photodiode
XPDS11 pds11 0 spread napix_photodiode
XPDS12 pds12 0 spread napix_photodiode
XPDS13 pds13 0 spread napix_photodiode
XPDS14 pds14 0 spread napix_photodiode
XPDS15 pds15 0 spread napix_photodiode
XSPREAD vdda 0 vrsts slas rstl shl pds0 pds1 pds2 pds3 pds4 pds5 pds6 pds7 pds8 pds9 pds10 pds11 pds12 pds13 pds14 pds15 napix_tile

.control
save v(xfocus.xp0.s) v(xspread.xp0.s) v(xfocus.xp15.s) i(vprobef) i(vprobes)
let tclk = 50n
let tisolate = 1.5u
let tstart = tisolate + 10*tclk

* find the exposure nearest a 0.6 V drop of the spot
* The search keeps the shutters open for 90 clocks and takes the clock at which a lit node of the spot
* passes 0.6 V below its reset level. The freeze adds well under a clock's worth of drop.
tran 5n 6.5u
let tbefore = tstart - 2*tclk
meas tran sbefore find v(xfocus.xp0.s) at=$&tbefore
let target = sbefore - 0.6
meas tran tcross when v(xfocus.xp0.s)=$&target fall=1
let clocks = floor((tcross - tisolate)/tclk + 0.5)
echo "exposure_clocks = $&clocks"
set clocks = "$&clocks"
alterparam expclocks = $clocks
reset

* expose both tiles for that many clocks and freeze
setplot const
let tfreeze = tisolate + $clocks*tclk
let tstop = tfreeze + 0.5u
tran 5n $&tstop

* line currents at reset and after the freeze
let from = tstart - 4*tclk
let to = tstart - 2*tclk
meas tran resetf avg i(vprobef) from=$&from to=$&to
meas tran resets avg i(vprobes) from=$&from to=$&to
let from = tfreeze + 0.3u
let to = tfreeze + 0.5u
meas tran frozenf avg i(vprobef) from=$&from to=$&to
meas tran frozens avg i(vprobes) from=$&from to=$&to
let focused_ua = (frozenf - resetf)*1e6
let spread_ua = (frozens - resets)*1e6
let ratio = (frozenf - resetf)/(frozens - resets)
echo "focused_ua = $&focused_ua"
echo "spread_ua = $&spread_ua"
echo "ratio = $&ratio"

* drops of a lit pixel of each tile, and the pedestal of a dark pixel
let before = tstart - 2*tclk
let after = tfreeze + 0.4u
meas tran litreset find v(xfocus.xp0.s) at=$&before
meas tran litfrozen find v(xfocus.xp0.s) at=$&after
meas tran spreadreset find v(xspread.xp0.s) at=$&before
meas tran spreadfrozen find v(xspread.xp0.s) at=$&after
meas tran darkreset find v(xfocus.xp15.s) at=$&before
meas tran darkfrozen find v(xfocus.xp15.s) at=$&after
let focused_drop_v = litreset - litfrozen
let spread_drop_v = spreadreset - spreadfrozen
let pedestal_mv = (darkfrozen - darkreset)*1e3
echo "focused_drop_v = $&focused_drop_v"
echo "spread_drop_v = $&spread_drop_v"
echo "pedestal_mv = $&pedestal_mv"
.endc
.end
