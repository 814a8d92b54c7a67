napix level shifters into their loads
* napix_shift_up into the array's gate lines, napix_shift_down into the FSM input
.include spice/napix_shift_up.spice
.include spice/napix_shift_down.spice

* supplies
VVDDA vdda 0 {vdd}
VVDDD vddd 0 {vddd}

* one logic pulse through a small cell's drive, rising at 5 ns and falling at 30 ns
VIN ins 0 PULSE(0 {vddd} 5n 0.3n 0.3n 24.7n 100n)
RIN ins in 1k
XUP vdda vddd 0 in outh outl napix_shift_up
XCOUTH outh 0 cparasitic c=0.5p
XCOUTL outl 0 cparasitic c=0.5p

* the comparator's output edge through its inverter's resistance
VCMP cmps 0 PULSE(0 {vdd} 5n 1n 1n 24n 100n)
RCMP cmps cmp 2k
XDN vdda vddd 0 cmp out napix_shift_down
XCOUT out 0 cparasitic c=10f

.control
save v(vdda) v(vddd) v(in) v(outh) v(outl) v(cmp) v(out)
tran 20p 60n

* delays at the corner's own supplies
meas tran vdda_level find v(vdda) at=1n
meas tran vddd_level find v(vddd) at=1n
let half_vdda = vdda_level/2
let half_vddd = vddd_level/2
meas tran up_high trig v(in) val=$&half_vddd rise=1 targ v(outh) val=$&half_vdda rise=1
meas tran up_low trig v(in) val=$&half_vddd rise=1 targ v(outl) val=$&half_vdda fall=1
meas tran down_high trig v(in) val=$&half_vddd fall=1 targ v(outh) val=$&half_vdda fall=1
meas tran down_low trig v(in) val=$&half_vddd fall=1 targ v(outl) val=$&half_vdda rise=1
meas tran cmp_up trig v(cmp) val=$&half_vdda rise=1 targ v(out) val=$&half_vddd rise=1
meas tran cmp_down trig v(cmp) val=$&half_vdda fall=1 targ v(out) val=$&half_vddd fall=1
let rise_ns = up_high*1e9
if up_low > up_high
  let rise_ns = up_low*1e9
end
let fall_ns = down_high*1e9
if down_low > down_high
  let fall_ns = down_low*1e9
end
let skew_ns = abs(fall_ns - rise_ns)
let delay_ns = rise_ns
if fall_ns > rise_ns
  let delay_ns = fall_ns
end
let down_rise_ns = cmp_up*1e9
let down_fall_ns = cmp_down*1e9
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "skew_ns = $&skew_ns"
echo "delay_ns = $&delay_ns"
echo "down_rise_ns = $&down_rise_ns"
echo "down_fall_ns = $&down_fall_ns"

* lower VDDD in 0.06 V steps from 1.08 V and keep the last level at which napix_shift_up toggles
* A level toggles when both outputs have crossed VDDA/2 half a clock after each input edge.
* Each run opens a new plot, so the search state is kept in variables, not vectors.
set half = "$&half_vdda"
set level = 1.08
set lowest = 0
set searching = 1
repeat 10
  if $searching = 1
    alterparam vddd = $level
    reset
    tran 20p 60n
    meas tran high_on find v(outh) at=30n
    meas tran low_on find v(outl) at=30n
    meas tran high_off find v(outh) at=55n
    meas tran low_off find v(outl) at=55n
    if high_on > $half and low_on < $half and high_off < $half and low_off > $half
      set lowest = $level
      let next = $level - 0.06
      set level = "$&next"
    else
      set searching = 0
    end
  end
end
if $lowest > 0
  echo "vddd_min_v = $lowest"
else
  echo "napix_shift_up does not toggle at 1.08 V"
end
.endc
.end
