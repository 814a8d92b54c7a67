napix linearity frames
* a dark frame, then uniform frames near 10, 50 and 90% of full scale at one exposure
.include @HEADER@
.include @NETLIST@
.include $ROOT/spice/napix_top.spice
.include $ROOT/tb/photodiode.spice
.include $ROOT/tb/reference.spice
.param tclk=50n trelease=2u
.param tframe1='trelease+201*tclk' tframe='1000*tclk'
.param expclocks=@EXPCLOCKS@

* supplies and reference, ramped from zero so that no operating point is needed
VVDDA vdda 0 PWL(0 0 1u {vdd})
VVDDD vddd 0 PWL(0 0 1u {vddd})
XREF vdda irefd iref napix_reference
IREF irefd 0 PWL(0 0 1u 10u)

* clock as from a crystal oscillator, and the digital inputs, through a real source impedance
VCLK clks 0 SIN({vddd/2} {vddd/2} 20meg 25n)
RCLK clks clk 1k
CCLK clk 0 50f
VRSTN rstns 0 PWL(0 0 {trelease} 0 {trelease+2n} {vddd})
RRSTN rstns rst_n 1k
VPDN pdns 0 0
RPDN pdns pdn 1k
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

* uniform level in nA: dark, then the three points
VLEV lev 0 PWL(0 0 {tframe1+tframe-5u} 0 {tframe1+tframe-4.9u} @PHOTO10@
+ {tframe1+2*tframe-5u} @PHOTO10@ {tframe1+2*tframe-4.9u} @PHOTO50@
+ {tframe1+3*tframe-5u} @PHOTO50@ {tframe1+3*tframe-4.9u} @PHOTO90@)

* photodiodes
XPD0 pd0 0 lev napix_photodiode
XPD1 pd1 0 lev napix_photodiode
XPD2 pd2 0 lev napix_photodiode
XPD3 pd3 0 lev napix_photodiode
XPD4 pd4 0 lev napix_photodiode
XPD5 pd5 0 lev napix_photodiode
XPD6 pd6 0 lev napix_photodiode
XPD7 pd7 0 lev napix_photodiode
XPD8 pd8 0 lev napix_photodiode
XPD9 pd9 0 lev napix_photodiode
XPD10 pd10 0 lev napix_photodiode
XPD11 pd11 0 lev napix_photodiode
XPD12 pd12 0 lev napix_photodiode
XPD13 pd13 0 lev napix_photodiode
XPD14 pd14 0 lev napix_photodiode
XPD15 pd15 0 lev napix_photodiode
XPD16 pd16 0 lev napix_photodiode
XPD17 pd17 0 lev napix_photodiode
XPD18 pd18 0 lev napix_photodiode
XPD19 pd19 0 lev napix_photodiode
XPD20 pd20 0 lev napix_photodiode
XPD21 pd21 0 lev napix_photodiode
XPD22 pd22 0 lev napix_photodiode
XPD23 pd23 0 lev napix_photodiode
XPD24 pd24 0 lev napix_photodiode
XPD25 pd25 0 lev napix_photodiode
XPD26 pd26 0 lev napix_photodiode
XPD27 pd27 0 lev napix_photodiode
XPD28 pd28 0 lev napix_photodiode
XPD29 pd29 0 lev napix_photodiode
XPD30 pd30 0 lev napix_photodiode
XPD31 pd31 0 lev napix_photodiode
XPD32 pd32 0 lev napix_photodiode
XPD33 pd33 0 lev napix_photodiode
XPD34 pd34 0 lev napix_photodiode
XPD35 pd35 0 lev napix_photodiode
XPD36 pd36 0 lev napix_photodiode
XPD37 pd37 0 lev napix_photodiode
XPD38 pd38 0 lev napix_photodiode
XPD39 pd39 0 lev napix_photodiode
XPD40 pd40 0 lev napix_photodiode
XPD41 pd41 0 lev napix_photodiode
XPD42 pd42 0 lev napix_photodiode
XPD43 pd43 0 lev napix_photodiode
XPD44 pd44 0 lev napix_photodiode
XPD45 pd45 0 lev napix_photodiode
XPD46 pd46 0 lev napix_photodiode
XPD47 pd47 0 lev napix_photodiode
XPD48 pd48 0 lev napix_photodiode
XPD49 pd49 0 lev napix_photodiode
XPD50 pd50 0 lev napix_photodiode
XPD51 pd51 0 lev napix_photodiode
XPD52 pd52 0 lev napix_photodiode
XPD53 pd53 0 lev napix_photodiode
XPD54 pd54 0 lev napix_photodiode
XPD55 pd55 0 lev napix_photodiode
XPD56 pd56 0 lev napix_photodiode
XPD57 pd57 0 lev napix_photodiode
XPD58 pd58 0 lev napix_photodiode
XPD59 pd59 0 lev napix_photodiode
XPD60 pd60 0 lev napix_photodiode
XPD61 pd61 0 lev napix_photodiode
XPD62 pd62 0 lev napix_photodiode
XPD63 pd63 0 lev napix_photodiode

XTOP vdda vddd 0 iref clk rst_n pdn exp0 exp1 exp2 exp3 exp4 exp5 exp6 exp7 exp8
+ code0 code1 code2 code3 code4 code5 code6 code7 valid ready
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ pd16 pd17 pd18 pd19 pd20 pd21 pd22 pd23 pd24 pd25 pd26 pd27 pd28 pd29 pd30 pd31
+ pd32 pd33 pd34 pd35 pd36 pd37 pd38 pd39 pd40 pd41 pd42 pd43 pd44 pd45 pd46 pd47
+ pd48 pd49 pd50 pd51 pd52 pd53 pd54 pd55 pd56 pd57 pd58 pd59 pd60 pd61 pd62 pd63 napix_top

* stop at the fourth code, its longest de-integration allowed for
* Cap the step at a tenth of the clock period. The steps then stay in phase with the sine clock, so every
* edge reaches the logic with the same delay, and the clock's own truncation error no longer sets the step.
.tran 50n {tframe1+3*tframe+(30+expclocks+5+64+262)*tclk} 0 5n uic

.control
save v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
+ v(xtop.int) v(xtop.deint) i(v.xtop.vpsla) i(v.xtop.vpdeint)
run

* write VALID and the code bits for the bench script to decode
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)

let tclk = 50e-9
let isla = i(v.xtop.vpsla)
let isink = -i(v.xtop.vpdeint)

foreach n 1 2 3 4
  * summing-line current inside the integration window
  meas tran tint when v(xtop.int)=0.6 rise=$n
  let tfrom = tint + 2*tclk
  let tto = tint + 62*tclk
  meas tran isum avg isla from=$&tfrom to=$&tto
  echo "frame{$n}_isum = $&isum"

  * de-integration current, taken in the integration window while it flows into OUT
  meas tran ideint avg isink from=$&tfrom to=$&tto
  echo "frame{$n}_ideint = $&ideint"
end
.endc
.end
