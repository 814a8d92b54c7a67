napix steering charge into SUM at the DEINT edge
* INT falls and DEINT rises on one edge, as the FSM drives them, with OUT held where a code of 255 leaves it,
* 256 LSB below VCM. Outside De-integrate the sink's node sits at OUT, and at the edge SUM takes
* it back to VCM. The line carries no net current, so that the charge at SUM is the edge's own; the line's
* current up to the INT edge belongs to the integration window.
.include spice/napix_steer.spice
.include spice/napix_shift_up.spice
.include spice/napix_bias.spice
.include tb/reference.spice
* One LSB is the sink's 2.125 uA for one 50 ns clock on the 24 pF of C_INT. C_INT is scaled by the kit's MIM
* area capacitance cap_carea (1.5 fF/um2 at typical), so that OUT's swing follows the capacitance corner.
.param lsb='2.125u*50n/(24p*cap_carea/1.5f)'
.param vcm='0.6*vdd' vfull='vcm-256*lsb' tedge=20n

* supplies
VVDDA vdda 0 {vdd}
VVDDD vddd 0 {vddd}

* INT and DEINT at logic level through the driver resistance, power-down released
VINT ints 0 PWL(0 {vddd} {tedge} {vddd} {tedge+1n} 0)
RINT ints int 1k
VDEINT deints 0 PWL(0 0 {tedge} 0 {tedge+1n} {vddd})
RDEINT deints deint 1k
VPDA pdas 0 0
RPDA pdas pda 1k
XUPINT vdda vddd 0 int inth intl napix_shift_up
XUPDEINT vdda vddd 0 deint deinth deintl napix_shift_up
XUPPD vdda vddd 0 pda pdh pdl napix_shift_up

* bias block on the host reference, its tails into their amplifiers' diodes
XREF vdda irefd iref napix_reference
IREF irefd 0 10u
XBIAS vdda 0 iref pdh pdl vrst pedl ideint ibint ibcmp napix_bias
XCVRST vrst 0 cparasitic c=1p
XMBINT ibint ibint 0 0 sg13_hv_nmos w=4u l=2u
XMBCMP ibcmp ibcmp 0 0 sg13_hv_nmos w=4u l=2u

* array line with the summing-line load; FPED hands the pedestal sink its current, as the pixels' reset
* currents do
XCSLA sla 0 cparasitic c=2.05p
VPPED sla pedl 0
FPED vdda sla VPPED 1

* SUM held at VCM by the probe that measures its charge, OUT at full scale
VSUM sum 0 {vcm}
VOUT out 0 {vfull}
XSTEER vdda 0 sla sum out ideint inth intl deinth deintl napix_steer

.control
set num_threads=1
save i(vsum) v(ideint) v(deint) v(vddd) v(vdda)
tran 0.2n 120n 0 1n

* window from DEINT crossing half VDDD to the end, the sink's current settled over the last 20 ns
let half = v(vddd)[0]/2
meas tran tstart when v(deint)=$&half rise=1
let tend = time[length(time) - 1]
let tsteady = tend - 20n
meas tran qwindow integ i(vsum) from=$&tstart to=$&tend
meas tran isteady avg i(vsum) from=$&tsteady to=$&tend
meas tran vsink find v(ideint) at=$&tstart

* charge drawn from SUM less the settled current over the window, against the 106.25 fC LSB
let charge_fc = -(qwindow - isteady*(tend - tstart))*1e15
let charge_lsb = charge_fc/106.25
let isink_ua = -isteady*1e6
let sink_below_vcm_v = 0.6*v(vdda)[0] - vsink
echo "isink_ua = $&isink_ua"
echo "sink_below_vcm_v = $&sink_below_vcm_v"
echo "charge_fc = $&charge_fc"
echo "charge_lsb = $&charge_lsb"

* report the simulation cost
rusage all
.endc
.end
