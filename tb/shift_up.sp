napix shift up window error into the steering block
* INT comes from a VDDD edge through the logic's 1 kOhm output resistor, rising at 5 ns and falling
* at 45 ns. INTH and INTL drive the steering block's gate logic with DEINT low, each over about
* 250 um of strap (50 fF), and the steering block's lines sit at VCM.
.include spice/napix_shift_up.spice
.include spice/napix_steer.spice

* supplies and VCM
VVDDA vdda 0 {vdd}
VVDDD vddd 0 {vddd}
VVCM vcm 0 {0.6*vdd}

* INT from the logic's output stage
VINT into 0 PWL(0 0 5n 0 5.3n {vddd} 45n {vddd} 45.3n 0)
XRINT into int 0 rppd w=0.5u l=1.75u

* shifter into the straps and the steering block
XUP vdda vddd 0 int inth intl napix_shift_up
XCH inth 0 cparasitic c=50f
XCL intl 0 cparasitic c=50f
XSTEER vdda 0 vcm vcm vcm vcm inth intl 0 vdda napix_steer

.control
save v(vdda) v(vddd) v(int) v(inth) v(intl)
tran 10p 70n 0 25p

* time each INT edge from half VDDD to the later of the two lines at half VDDA
meas tran vdda_level find v(vdda) at=1n
meas tran vddd_level find v(vddd) at=1n
let half_vdda = vdda_level/2
let half_vddd = vddd_level/2
meas tran open_high trig v(int) val=$&half_vddd rise=1 targ v(inth) val=$&half_vdda rise=1
meas tran open_low trig v(int) val=$&half_vddd rise=1 targ v(intl) val=$&half_vdda fall=1
meas tran close_high trig v(int) val=$&half_vddd fall=1 targ v(inth) val=$&half_vdda fall=1
meas tran close_low trig v(int) val=$&half_vddd fall=1 targ v(intl) val=$&half_vdda rise=1
let rise_ns = open_high*1e9
if open_low > open_high
  let rise_ns = open_low*1e9
end
let fall_ns = close_high*1e9
if close_low > close_high
  let fall_ns = close_low*1e9
end

* the window lengthens by the closing edge's delay less the opening edge's
let window_ns = fall_ns - rise_ns
let window_error_ns = abs(window_ns)
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "window_ns = $&window_ns"
echo "window_error_ns = $&window_error_ns"
rusage all
.endc
.end
