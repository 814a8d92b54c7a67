napix wake-up from power-down
* 18 us of power-down with every pixel at 20 nA, then a 4-pixel spot at 15 nA; the first conversion
* after release against the next one
.include spice/napix_top.spice
.include tb/photodiode.spice
.include tb/reference.spice
.param tclk=50n trelease=20u
.param tframe1='trelease+197*tclk' tframe='1000*tclk'
.param expclocks=55

* supplies and reference, ramped from zero so that no operating point is needed
VVDDA vdda 0 PWL(0 0 1u {vdd})
VVDDD vddd 0 PWL(0 0 1u {vddd})
* host reference on VDDA through a probe, with 47 pF of cable on IREF
VPHOST vdda vhost 0
XREF vhost irefd irefh napix_reference
IREF irefd 0 PWL(0 0 1u 10u)
CCABLE irefh 0 47p
VPIREF irefh iref 0

* Drive CLK with 2.0 ns edges (10 to 90%), the datasheet's, from a sine squared by tanh. A smooth source
* sets no breakpoints, so a frame costs what it did with the plain sine, where a pulse source doubled it.
* The step cap of a tenth of the clock samples each edge, and nothing analog loads CLK.
BCLK clk 0 V = vddd/2*(1 + tanh(8.75*sin(2*pi*20e6*(time - 25n))))

* digital inputs through a real source impedance
VRSTN rstns 0 PWL(0 0 2u 0 {2u+2n} {vddd})
RRSTN rstns rst_n 1k
VPDN pdns 0 PWL(0 {vddd} {trelease} {vddd} {trelease+2n} 0)
RPDN pdns pdn 1k
VFAST fasts 0 0
RFAST fasts fast 1k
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

* levels in nA: every pixel at 20 during power-down, then the spot alone
VSPOT spot 0 PWL(0 20 {trelease} 20 {trelease+0.1u} 15)
VREST rest 0 PWL(0 20 {trelease} 20 {trelease+0.1u} 0)

* photodiodes
XPD0 pd0 0 rest napix_photodiode
XPD1 pd1 0 rest napix_photodiode
XPD2 pd2 0 rest napix_photodiode
XPD3 pd3 0 rest napix_photodiode
XPD4 pd4 0 rest napix_photodiode
XPD5 pd5 0 rest napix_photodiode
XPD6 pd6 0 rest napix_photodiode
XPD7 pd7 0 rest napix_photodiode
XPD8 pd8 0 rest napix_photodiode
XPD9 pd9 0 rest napix_photodiode
XPD10 pd10 0 rest napix_photodiode
XPD11 pd11 0 rest napix_photodiode
XPD12 pd12 0 rest napix_photodiode
XPD13 pd13 0 rest napix_photodiode
XPD14 pd14 0 rest napix_photodiode
XPD15 pd15 0 rest napix_photodiode
XPD16 pd16 0 rest napix_photodiode
XPD17 pd17 0 rest napix_photodiode
XPD18 pd18 0 rest napix_photodiode
XPD19 pd19 0 rest napix_photodiode
XPD20 pd20 0 rest napix_photodiode
XPD21 pd21 0 rest napix_photodiode
XPD22 pd22 0 rest napix_photodiode
XPD23 pd23 0 rest napix_photodiode
XPD24 pd24 0 rest napix_photodiode
XPD25 pd25 0 rest napix_photodiode
XPD26 pd26 0 rest napix_photodiode
XPD27 pd27 0 spot napix_photodiode
XPD28 pd28 0 spot napix_photodiode
XPD29 pd29 0 rest napix_photodiode
XPD30 pd30 0 rest napix_photodiode
XPD31 pd31 0 rest napix_photodiode
XPD32 pd32 0 rest napix_photodiode
XPD33 pd33 0 rest napix_photodiode
XPD34 pd34 0 rest napix_photodiode
XPD35 pd35 0 spot napix_photodiode
XPD36 pd36 0 spot napix_photodiode
XPD37 pd37 0 rest napix_photodiode
XPD38 pd38 0 rest napix_photodiode
XPD39 pd39 0 rest napix_photodiode
XPD40 pd40 0 rest napix_photodiode
XPD41 pd41 0 rest napix_photodiode
XPD42 pd42 0 rest napix_photodiode
XPD43 pd43 0 rest napix_photodiode
XPD44 pd44 0 rest napix_photodiode
XPD45 pd45 0 rest napix_photodiode
XPD46 pd46 0 rest napix_photodiode
XPD47 pd47 0 rest napix_photodiode
XPD48 pd48 0 rest napix_photodiode
XPD49 pd49 0 rest napix_photodiode
XPD50 pd50 0 rest napix_photodiode
XPD51 pd51 0 rest napix_photodiode
XPD52 pd52 0 rest napix_photodiode
XPD53 pd53 0 rest napix_photodiode
XPD54 pd54 0 rest napix_photodiode
XPD55 pd55 0 rest napix_photodiode
XPD56 pd56 0 rest napix_photodiode
XPD57 pd57 0 rest napix_photodiode
XPD58 pd58 0 rest napix_photodiode
XPD59 pd59 0 rest napix_photodiode
XPD60 pd60 0 rest napix_photodiode
XPD61 pd61 0 rest napix_photodiode
XPD62 pd62 0 rest napix_photodiode
XPD63 pd63 0 rest napix_photodiode

XTOP vdda vddd 0 iref clk rst_n pdn fast exp0 exp1 exp2 exp3 exp4 exp5 exp6 exp7 exp8
+ code0 code1 code2 code3 code4 code5 code6 code7 valid ready
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ pd16 pd17 pd18 pd19 pd20 pd21 pd22 pd23 pd24 pd25 pd26 pd27 pd28 pd29 pd30 pd31
+ pd32 pd33 pd34 pd35 pd36 pd37 pd38 pd39 pd40 pd41 pd42 pd43 pd44 pd45 pd46 pd47
+ pd48 pd49 pd50 pd51 pd52 pd53 pd54 pd55 pd56 pd57 pd58 pd59 pd60 pd61 pd62 pd63 napix_top

* stop at the second code, its longest de-integration allowed for
* Cap the step at a tenth of the clock period. The steps then stay in phase with the clock, so every
* edge reaches the logic with the same delay.
.tran 50n {tframe1+tframe+(30+expclocks+5+64+262)*tclk} 0 5n uic

.control
save v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) i(vvdda) i(vvddd) i(vphost) i(vpiref) v(iref)
run

* power-down current after the array has discharged and the cable has come to rest
* VDDA also feeds the host reference, so the host's whole draw is taken out and the current into
* IREF put back: the figure counts VDDA, VDDD and IREF each once, and not the host's own diode.
let supply = -(i(vvdda) + i(vvddd)) - i(vphost) + i(vpiref)
meas tran ipd avg supply from=18u to=19.9u
let pd_current = ipd * 1e6
echo "pd_current_ua = $&pd_current"
meas tran iref_pd avg i(vpiref) from=18u to=19.9u
meas tran iref_rest find v(iref) at=19.9u
let pd_iref = iref_pd * 1e6
echo "pd_iref_ua = $&pd_iref"
echo "pd_iref_v = $&iref_rest"

* write VALID and the code bits for the post script to decode
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)

* report the simulation cost
rusage time
rusage totiter
.endc
.end
