napix whole-macro uniform and focused frames
* 64 nA of photocurrent on all 64 pixels, then on the centre 4; EXP 55 gives a 0.6 V focused drop at tt
.include spice/napix_top.spice
.include tb/photodiode.spice
.param tclk=50n trelease=2u
.param tframe1='trelease+201*tclk' tframe='1000*tclk'
.param expclocks=55

* supplies and reference, ramped from zero so that no operating point is needed
VVDDA vdda 0 PWL(0 0 1u {vdd})
VVDDD vddd 0 PWL(0 0 1u {vddd})
IREF 0 iref PWL(0 0 1u 10u)
RIREF iref 0 100meg

* clock as from a crystal oscillator, and the digital inputs, through a real source impedance
VCLK clks 0 SIN({vddd/2} {vddd/2} 20meg 25n)
RCLK clks clk 1k
CCLK clk 0 50f
VRSTN rstns 0 PWL(0 0 {trelease} 0 {trelease+2n} {vddd})
RRSTN rstns rst_n 1k
VPDN pdns 0 0
RPDN pdns pdn 1k
* EXP = 55 = 0b000110111
VEXP0 exps1 0 {vddd}
VEXP1 exps0 0 0
REXP0 exps1 exp0 1k
REXP1 exps1 exp1 1k
REXP2 exps1 exp2 1k
REXP3 exps0 exp3 1k
REXP4 exps1 exp4 1k
REXP5 exps1 exp5 1k
REXP6 exps0 exp6 1k
REXP7 exps0 exp7 1k
REXP8 exps0 exp8 1k

* spot levels in nA: outer 60 pixels and centre 4, switched in the first frame's idle phase
VLOUT lout 0 PWL(0 1 {tframe1+tframe-5u} 1 {tframe1+tframe-4.9u} 0)
VLC4 lc4 0 PWL(0 1 {tframe1+tframe-5u} 1 {tframe1+tframe-4.9u} 16)

* photodiodes
XPD0 pd0 0 lout napix_photodiode
XPD1 pd1 0 lout napix_photodiode
XPD2 pd2 0 lout napix_photodiode
XPD3 pd3 0 lout napix_photodiode
XPD4 pd4 0 lout napix_photodiode
XPD5 pd5 0 lout napix_photodiode
XPD6 pd6 0 lout napix_photodiode
XPD7 pd7 0 lout napix_photodiode
XPD8 pd8 0 lout napix_photodiode
XPD9 pd9 0 lout napix_photodiode
XPD10 pd10 0 lout napix_photodiode
XPD11 pd11 0 lout napix_photodiode
XPD12 pd12 0 lout napix_photodiode
XPD13 pd13 0 lout napix_photodiode
XPD14 pd14 0 lout napix_photodiode
XPD15 pd15 0 lout napix_photodiode
XPD16 pd16 0 lout napix_photodiode
XPD17 pd17 0 lout napix_photodiode
XPD18 pd18 0 lout napix_photodiode
XPD19 pd19 0 lout napix_photodiode
XPD20 pd20 0 lout napix_photodiode
XPD21 pd21 0 lout napix_photodiode
XPD22 pd22 0 lout napix_photodiode
XPD23 pd23 0 lout napix_photodiode
XPD24 pd24 0 lout napix_photodiode
XPD25 pd25 0 lout napix_photodiode
XPD26 pd26 0 lout napix_photodiode
XPD27 pd27 0 lc4 napix_photodiode
XPD28 pd28 0 lc4 napix_photodiode
XPD29 pd29 0 lout napix_photodiode
XPD30 pd30 0 lout napix_photodiode
XPD31 pd31 0 lout napix_photodiode
XPD32 pd32 0 lout napix_photodiode
XPD33 pd33 0 lout napix_photodiode
XPD34 pd34 0 lout napix_photodiode
XPD35 pd35 0 lc4 napix_photodiode
XPD36 pd36 0 lc4 napix_photodiode
XPD37 pd37 0 lout napix_photodiode
XPD38 pd38 0 lout napix_photodiode
XPD39 pd39 0 lout napix_photodiode
XPD40 pd40 0 lout napix_photodiode
XPD41 pd41 0 lout napix_photodiode
XPD42 pd42 0 lout napix_photodiode
XPD43 pd43 0 lout napix_photodiode
XPD44 pd44 0 lout napix_photodiode
XPD45 pd45 0 lout napix_photodiode
XPD46 pd46 0 lout napix_photodiode
XPD47 pd47 0 lout napix_photodiode
XPD48 pd48 0 lout napix_photodiode
XPD49 pd49 0 lout napix_photodiode
XPD50 pd50 0 lout napix_photodiode
XPD51 pd51 0 lout napix_photodiode
XPD52 pd52 0 lout napix_photodiode
XPD53 pd53 0 lout napix_photodiode
XPD54 pd54 0 lout napix_photodiode
XPD55 pd55 0 lout napix_photodiode
XPD56 pd56 0 lout napix_photodiode
XPD57 pd57 0 lout napix_photodiode
XPD58 pd58 0 lout napix_photodiode
XPD59 pd59 0 lout napix_photodiode
XPD60 pd60 0 lout napix_photodiode
XPD61 pd61 0 lout napix_photodiode
XPD62 pd62 0 lout napix_photodiode
XPD63 pd63 0 lout napix_photodiode

XTOP vdda vddd 0 iref clk rst_n pdn exp0 exp1 exp2 exp3 exp4 exp5 exp6 exp7 exp8
+ code0 code1 code2 code3 code4 code5 code6 code7 valid ready
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ pd16 pd17 pd18 pd19 pd20 pd21 pd22 pd23 pd24 pd25 pd26 pd27 pd28 pd29 pd30 pd31
+ pd32 pd33 pd34 pd35 pd36 pd37 pd38 pd39 pd40 pd41 pd42 pd43 pd44 pd45 pd46 pd47
+ pd48 pd49 pd50 pd51 pd52 pd53 pd54 pd55 pd56 pd57 pd58 pd59 pd60 pd61 pd62 pd63 napix_top

* stop at the second code, its longest de-integration allowed for
.tran 50n {tframe1+tframe+(30+expclocks+5+64+262)*tclk} uic

.control
save v(xtop.xconv.out) v(xtop.vcm) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
run

* write VALID and the code bits for the post script to decode
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)

* spot of each frame
echo "frame1_lit = 64"
echo "frame2_lit = 4"

* measure each frame's integrator swing half a clock before the window closes
* Read it at a set time, because OUT dips by up to 0.5 V for a few clocks when de-integration ends.
let tclk = 50e-9
let tframe = 1000*tclk
let tfirst = 2e-6 + 201*tclk
let swing = v(xtop.vcm) - v(xtop.xconv.out)
let at1 = tfirst + 153.5*tclk
let at2 = tfirst + tframe + 153.5*tclk
meas tran swing1 find swing at=$&at1
meas tran swing2 find swing at=$&at2
let frame1_swing = swing1*1e3
let frame2_swing = swing2*1e3
echo "frame1_swing_mv = $&frame1_swing"
echo "frame2_swing_mv = $&frame2_swing"

* report the simulation cost
rusage all
.endc
.end
