* napix fsm co-simulation smoke test

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include spice/napix_logic.spice

.param vddd=1.2
.param period=50n
.param cmp_clocks=100.5
.param wake_count=196
.csparam half={vddd/2}
.csparam period={period}
.csparam wake_count={wake_count}

* drive the supplies
VVDDD VDDD 0 {vddd}
VVSS VSS 0 0

* drive the clock from 25 ns
VCLK clk_src VSS PULSE(0 {vddd} 25n 1n 1n {period/2-1n} {period})
RCLK clk_src CLK 200

* release reset and keep power-down and fast frames low
VRSTN rst_n_src VSS PWL(0 0 10n 0 30n {vddd})
RRSTN rst_n_src RST_N 1k
VPDN pdn_src VSS 0
RPDN pdn_src PDN 1k
VFAST fast_src VSS 0
RFAST fast_src FAST 1k

* request an exposure of 100 clocks
VEXP0 EXP0 VSS 0
VEXP1 EXP1 VSS 0
VEXP2 exp2_src VSS PWL(0 0 5n 0 25n {vddd})
REXP2 exp2_src EXP2 1k
VEXP3 EXP3 VSS 0
VEXP4 EXP4 VSS 0
VEXP5 exp5_src VSS PWL(0 0 5n 0 25n {vddd})
REXP5 exp5_src EXP5 1k
VEXP6 exp6_src VSS PWL(0 0 5n 0 25n {vddd})
REXP6 exp6_src EXP6 1k
VEXP7 EXP7 VSS 0
VEXP8 EXP8 VSS 0

* Raise CMP 100.5 clocks after DEINT rises, which is wake_count + 199 clocks after the first clock edge.
VCMP cmp_src VSS PULSE(0 {vddd} {25.5n + (wake_count + 199 + cmp_clocks) * period} 2n 2n 2u {1000 * period})
RCMP cmp_src CMP 1k

XLOGIC VDDD VSS CLK RST_N PDN FAST CMP EXP0 EXP1 EXP2 EXP3 EXP4 EXP5 EXP6 EXP7 EXP8
+ RST SH AZ INT DEINT PDA READY VALID CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 napix_logic

* load the outputs like the level shifters
CRST RST VSS 10f
CSH SH VSS 10f
CAZ AZ VSS 10f
CINT INT VSS 10f
CDEINT DEINT VSS 10f
CPDA PDA VSS 10f
CREADY READY VSS 10f
CVALID VALID VSS 10f

.tran 5n 70u

.control
set num_threads=1
save CLK RST SH AZ INT DEINT PDA READY VALID CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 RST_N
run

* measure the edges at half of VDDD
meas tran rst_n_rise when v(RST_N)=half rise=1
meas tran clk_rise1 when v(CLK)=half rise=1
meas tran ready_rise when v(READY)=half rise=1
meas tran sh_rise1 when v(SH)=half rise=1
meas tran sh_fall1 when v(SH)=half fall=1
meas tran rst_fall1 when v(RST)=half fall=1
meas tran sh_rise2 when v(SH)=half rise=2
meas tran sh_fall2 when v(SH)=half fall=2
meas tran az_fall1 when v(AZ)=half fall=1
meas tran int_rise1 when v(INT)=half rise=1
meas tran int_fall1 when v(INT)=half fall=1
meas tran deint_rise1 when v(DEINT)=half rise=1
meas tran deint_fall1 when v(DEINT)=half fall=1
meas tran rst_rise1 when v(RST)=half rise=2
meas tran valid_rise1 when v(VALID)=half rise=1
meas tran valid_fall1 when v(VALID)=half fall=1
meas tran sh_fall3 when v(SH)=half fall=3

* convert to clock counts
let wake_clocks = (ready_rise - clk_rise1) / period
let output_delay = ready_rise - clk_rise1 - wake_count * period
let reset_clocks = (sh_fall1 - sh_rise1) / period
let isolate_clocks = (sh_rise2 - sh_fall1) / period
let rst_lead_clocks = (sh_rise2 - rst_fall1) / period
let exposure_clocks = (sh_fall2 - sh_fall1) / period
let hold_clocks = (az_fall1 - sh_fall2) / period
let open_clocks = (int_rise1 - az_fall1) / period
let integrate_clocks = (int_fall1 - int_rise1) / period
let deintegrate_clocks = (deint_fall1 - deint_rise1) / period
let idle_delay_clocks = (rst_rise1 - deint_fall1) / period
let valid_delay_clocks = (valid_rise1 - deint_fall1) / period
let valid_clocks = (valid_fall1 - valid_rise1) / period
let frame_clocks = (sh_fall3 - sh_fall1) / period
print wake_clocks reset_clocks isolate_clocks rst_lead_clocks exposure_clocks
print hold_clocks open_clocks integrate_clocks deintegrate_clocks
print idle_delay_clocks valid_delay_clocks valid_clocks frame_clocks output_delay

* read the code at the VALID strobe
let code_time = (valid_rise1 + valid_fall1) / 2
meas tran code0 find v(CODE0) at=code_time
meas tran code1 find v(CODE1) at=code_time
meas tran code2 find v(CODE2) at=code_time
meas tran code3 find v(CODE3) at=code_time
meas tran code4 find v(CODE4) at=code_time
meas tran code5 find v(CODE5) at=code_time
meas tran code6 find v(CODE6) at=code_time
meas tran code7 find v(CODE7) at=code_time
let code = (code0 gt half) + 2 * (code1 gt half) + 4 * (code2 gt half) + 8 * (code3 gt half) + 16 * (code4 gt half) + 32 * (code5 gt half) + 64 * (code6 gt half) + 128 * (code7 gt half)
print code
.endc

.end
