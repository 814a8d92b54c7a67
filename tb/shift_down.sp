napix shift down delay into the FSM input
* The comparator's own output stage drives IN from a VDDA edge, and OUT drives the FSM's
* synchroniser input: one flip-flop's D pin and about 100 um of strap, 20 fF in all.
.include spice/napix_shift_down.spice

* supplies
VVDDA vdda 0 {vdd}
VVDDD vddd 0 {vddd}

* comparator output stage, low at 5 ns and high again at 45 ns
VZB zb 0 PWL(0 {vdd} 5n {vdd} 6n 0 45n 0 46n {vdd})
XMPO cmpa zb vdda vdda sg13_hv_pmos w=2u l=0.4u
XMNO cmpa zb 0 0 sg13_hv_nmos w=1u l=0.45u

* shifter into the FSM input
XDN vdda vddd 0 cmpa cmp napix_shift_down
XCIN cmp 0 cparasitic c=20f

.control
save v(vdda) v(vddd) v(cmpa) v(cmp)
tran 20p 80n 0 20p

* time both edges from IN at half VDDA to OUT at half VDDD
meas tran vdda_level find v(vdda) at=1n
meas tran vddd_level find v(vddd) at=1n
let half_vdda = vdda_level/2
let half_vddd = vddd_level/2
meas tran rise_delay trig v(cmpa) val=$&half_vdda rise=1 targ v(cmp) val=$&half_vddd rise=1
meas tran fall_delay trig v(cmpa) val=$&half_vdda fall=1 targ v(cmp) val=$&half_vddd fall=1
let rise_ns = rise_delay*1e9
let fall_ns = fall_delay*1e9
let delay_ns = rise_ns
if fall_ns > rise_ns
  let delay_ns = fall_ns
end
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "delay_ns = $&delay_ns"
rusage all
.endc
.end
