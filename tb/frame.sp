napix one frame of one spot
* the first conversion after wake-up; the run ends as VALID falls
.include @HEADER@
.include @NETLIST@
.include $ROOT/spice/napix_top.spice
.include $ROOT/tb/photodiode.spice
.include $ROOT/tb/reference.spice
.param tclk=50n trelease=2u wakeclocks=@WAKECLOCKS@
.param tframe1='trelease+(wakeclocks+1)*tclk' tframe='1000*tclk'
.param expclocks=@EXPCLOCKS@

* supplies and reference, ramped from zero so that no operating point is needed; the runner sets a slower
* ramp for a run that stopped on a step in this ramp (tb/napix_bench.py)
.param tramp=1u
VVDDA vdda 0 PWL(0 0 {tramp} {vdd})
VVDDD vddd 0 PWL(0 0 {tramp} {vddd})
* host reference on VDDA, with probes on its supply and on IREF
VPHOST vdda vhost 0
XREF vhost irefd irefh napix_reference
* The host's reference rises once VDDA is up: ramped with VDDA, the ideal sink asked the host mirror for more
* than it carries below about 1 V. The host's gate node has its 1 pF of decoupling; without it a frame could stop
* on a step too small at that node during the supply ramp.
IREF irefd 0 PWL(0 0 {tramp} 0 {tramp+2e-7} 10u)
CHOST irefd 0 1p
VPIREF irefh iref 0

* Drive CLK with 2.0 ns edges (10 to 90%), the datasheet's, from a sine squared by tanh. A smooth source
* sets no breakpoints, so a frame costs what it did with the plain sine, where a pulse source doubled it.
* The step cap of a tenth of the clock samples each edge, and nothing analog loads CLK.
BCLK clk 0 V = vddd/2*(1 + tanh(8.75*sin(2*pi*20e6*(time - 25n))))

* digital inputs through a real source impedance
VRSTN rstns 0 PWL(0 0 {trelease} 0 {trelease+2n} {vddd})
RRSTN rstns rst_n 1k
VPDN pdns 0 0
RPDN pdns pdn 1k
VFAST fasts 0 0
RFAST fasts fast 1k
@EXPBITS@
REXP0 exps0 exp0 1k
REXP1 exps1 exp1 1k
REXP2 exps2 exp2 1k
REXP3 exps3 exp3 1k
REXP4 exps4 exp4 1k
REXP5 exps5 exp5 1k
REXP6 exps6 exp6 1k
REXP7 exps7 exp7 1k
REXP8 exps8 exp8 1k

* spot levels in nA
@SPOT@

XTOP vdda vddd 0 iref clk rst_n pdn fast exp0 exp1 exp2 exp3 exp4 exp5 exp6 exp7 exp8
+ code0 code1 code2 code3 code4 code5 code6 code7 valid ready
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ pd16 pd17 pd18 pd19 pd20 pd21 pd22 pd23 pd24 pd25 pd26 pd27 pd28 pd29 pd30 pd31
+ pd32 pd33 pd34 pd35 pd36 pd37 pd38 pd39 pd40 pd41 pd42 pd43 pd44 pd45 pd46 pd47
+ pd48 pd49 pd50 pd51 pd52 pd53 pd54 pd55 pd56 pd57 pd58 pd59 pd60 pd61 pd62 pd63 napix_top

* run to the longest de-integration allowed for, or less
* Cap the step at a tenth of the clock period. The steps then stay in phase with the clock, so every
* edge reaches the logic with the same delay.
.tran 50n {tframe1+(30+expclocks+5+64+262+2)*tclk} 0 5n uic

.control
save v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(ready) v(vdda) v(vddd) v(iref)
+ i(vvdda) i(vvddd) i(vphost) i(vpiref) v(xtop.vcm)
@SAVE@

* stop two clocks after the strobe rises
stop when v(valid) > 0.8
run
delete all
let tnext = time[length(time)-1] + 100n
stop when time > $&tnext
resume

* write VALID and the code bits for the bench script to decode
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)

* mean power over the frame
* The run ends after the strobe, so the rest of the frame is taken at the idle power. Idle holds the switches
* as in Reset, whose last ten clocks give that power.
let tclk = 50e-9
let tframe = 1000*tclk
* The host's own draw from VDDA is taken out and the power it delivers into IREF put back.
let supply = -v(vdda)*(i(vvdda) + i(vphost)) - v(vddd)*i(vvddd) + v(iref)*i(vpiref)
meas tran tstart when v(ready)=0.6 rise=1 td=2u
meas tran tend when v(valid)=0.6 rise=1 td=2u
let tidle = tstart + 20*tclk
let tidleend = tstart + 30*tclk
meas tran energy integ supply from=$&tstart to=$&tend
meas tran pidle avg supply from=$&tidle to=$&tidleend
let power = (energy + pidle*(tframe - (tend - tstart))) / tframe * 1e3
echo "power_mw = $&power"

* common-mode level before the first exposure, which shows each run's mismatch draw
meas tran vcm find v(xtop.vcm) at=$&tstart
let vcm_mv = vcm*1e3
echo "vcm_mv = $&vcm_mv"
@MEASURE@

* report the simulation cost
rusage time
rusage totiter
.endc
.end
