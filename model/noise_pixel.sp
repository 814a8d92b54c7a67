napix model pixel current noise
* One tile at the array's reference density with every storage node held at a fixed drop below
* VRST through the open shutters, so that VRST's own noise does not reach the gates, as a frozen node.
* The line current is read through a noiseless transresistance of 1 ohm.
.include @HEADER@
.include @NETLIST@

VVDDA vdda 0 {vdd}
IVRST vrst 0 0.25u
VPD pd 0 @VPD@ ac 1
VHOLD hold 0 {0.6*vdd}
VPSLA sla hold 0
HSENSE sense 0 VPSLA 1
XTILE vdda 0 vrst sla vdda 0 pd pd pd pd pd pd pd pd pd pd pd pd pd pd pd pd napix_tile

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@DROPS@
rusage all
.endc
.end
