napix model integrator noise
* The integrator in auto-zero follows VCM with the summing-line load on SUM; its output noise is
* the voltage noise that the comparator sees at the decision.
.include @HEADER@
.include @NETLIST@

VVDDA vdda 0 {vdd}
VCMREF vcm 0 {0.6*vdd} ac 1
IBINT vdda ibint 5u
XCSLA sum 0 cparasitic c=2.05p
XINT vdda 0 vcm sum out vdda 0 ibint 0 vdda napix_integrator

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) VCMREF dec 20 1 1g
wrdata integrator_noise.txt noise1.onoise_spectrum
rusage all
.endc
.end
