napix model pixel transfer and bias currents
* Every storage node of the array is forced to VRST less the drop through the open shutters,
* with the bias block setting VRST and the sinks, and the lines held at VCM as in Integrate.
* The sweep runs past VRST at every corner, so that it reaches the photodiode floor, where the
* cathode is at 0 V; the bench cuts it there.
.include @HEADER@
.include @NETLIST@
.include $ROOT/spice/napix_array.spice
.include $ROOT/tb/reference.spice

* supply and reference
VVDDA vdda 0 {vdd}
XREF vdda irefd iref napix_reference
IREF irefd 0 10u

* bias and common-mode reference
XBIAS vdda 0 iref 0 vdda vrst iped ideint ibint ibcmp napix_bias
XVREF vdda 0 0 vdda vcm napix_vref
XLOADINT ibint ibint 0 0 sg13_hv_nmos w=2u l=1u
XLOADCMP ibcmp ibcmp 0 0 sg13_hv_nmos w=2u l=1u

* summing line and both sinks held at VCM through probes
EHOLD hold 0 vcm 0 1
VPSLA sla hold 0
VPPED hold iped 0
VPDEINT hold ideint 0

* storage nodes at VRST less the drop
EDROP pdref 0 vrst 0 1
VDROP pdref pd 0
XARRAY vdda 0 vrst sla vdda 0
+ pd pd pd pd pd pd pd pd pd pd pd pd pd pd pd pd
+ pd pd pd pd pd pd pd pd pd pd pd pd pd pd pd pd
+ pd pd pd pd pd pd pd pd pd pd pd pd pd pd pd pd
+ pd pd pd pd pd pd pd pd pd pd pd pd pd pd pd pd napix_array

.dc VDROP -0.03 3.3 0.005
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata transfer.txt i(vpsla) i(vpped) i(vpdeint) v(vrst) v(vcm)
rusage all
.endc
.end
