napix model sense-node reset noise
* Reset and shutter on, so the storage node and its photodiode sit on VRST through the switches.
* The noise of the node integrated over all frequencies is the sampled kT/C of one reset.
.include @HEADER@
.include @NETLIST@
.include $ROOT/tb/photodiode.spice

VVDDA vdda 0 {vdd}
IVRST vrst 0 0.25u
VHOLD sla 0 {0.6*vdd}
VDRIVE drive 0 0 ac 1
@PHOTODIODES@
XTILE vdda 0 vrst sla 0 0 @PADS@ napix_tile

.control
set num_threads=1
noise v(@NODE@) VDRIVE dec 20 1 100g
print onoise_total
rusage all
.endc
.end
