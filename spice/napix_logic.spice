* napix logic co-simulation
.subckt napix_logic VDDD VSS CLK RST_N PDN FAST CMP EXP0 EXP1 EXP2 EXP3 EXP4 EXP5 EXP6 EXP7 EXP8
+ RST SH AZ INT DEINT PDA READY VALID CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7

* sample the inputs at half of VDDD
AIN [%vd(CLK VSS) %vd(RST_N VSS) %vd(PDN VSS) %vd(FAST VSS) %vd(CMP VSS)
+ %vd(EXP8 VSS) %vd(EXP7 VSS) %vd(EXP6 VSS) %vd(EXP5 VSS) %vd(EXP4 VSS)
+ %vd(EXP3 VSS) %vd(EXP2 VSS) %vd(EXP1 VSS) %vd(EXP0 VSS)]
+ [clk_d rst_n_d pdn_d fast_d cmp_d exp8_d exp7_d exp6_d exp5_d exp4_d exp3_d exp2_d exp1_d exp0_d] logic_in
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=0.1n fall_delay=0.1n

* run the frame controller in Icarus
* The first name of each bracket is the most significant bit of the wrapper's vector.
AFSM [clk_d rst_n_d pdn_d fast_d cmp_d exp8_d exp7_d exp6_d exp5_d exp4_d exp3_d exp2_d exp1_d exp0_d]
+ [rst_d sh_d az_d int_d deint_d pda_d ready_d valid_d
+ code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d] logic_fsm
.model logic_fsm d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/napix_fsm_cosim.vvp"] delay=0.5n

* drive the outputs with cell-like edges
AOUT [rst_d sh_d az_d int_d deint_d pda_d ready_d valid_d
+ code0_d code1_d code2_d code3_d code4_d code5_d code6_d code7_d]
+ [%vd(rst_o VSS) %vd(sh_o VSS) %vd(az_o VSS) %vd(int_o VSS) %vd(deint_o VSS)
+ %vd(pda_o VSS) %vd(ready_o VSS) %vd(valid_o VSS)
+ %vd(code0_o VSS) %vd(code1_o VSS) %vd(code2_o VSS) %vd(code3_o VSS)
+ %vd(code4_o VSS) %vd(code5_o VSS) %vd(code6_o VSS) %vd(code7_o VSS)] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=0.3n t_fall=0.3n

* add the driver resistance
XRRST rst_o RST VSS rppd w=0.5u l=1.75u $ about 1 kOhm, a small cell's drive
XRSH sh_o SH VSS rppd w=0.5u l=1.75u
XRAZ az_o AZ VSS rppd w=0.5u l=1.75u
XRINT int_o INT VSS rppd w=0.5u l=1.75u
XRDEINT deint_o DEINT VSS rppd w=0.5u l=1.75u
XRPDA pda_o PDA VSS rppd w=0.5u l=1.75u
XRREADY ready_o READY VSS rppd w=0.5u l=1.75u
XRVALID valid_o VALID VSS rppd w=0.5u l=1.75u
XRCODE0 code0_o CODE0 VSS rppd w=0.5u l=1.75u
XRCODE1 code1_o CODE1 VSS rppd w=0.5u l=1.75u
XRCODE2 code2_o CODE2 VSS rppd w=0.5u l=1.75u
XRCODE3 code3_o CODE3 VSS rppd w=0.5u l=1.75u
XRCODE4 code4_o CODE4 VSS rppd w=0.5u l=1.75u
XRCODE5 code5_o CODE5 VSS rppd w=0.5u l=1.75u
XRCODE6 code6_o CODE6 VSS rppd w=0.5u l=1.75u
XRCODE7 code7_o CODE7 VSS rppd w=0.5u l=1.75u
.ends napix_logic
