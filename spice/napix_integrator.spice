* napix integrator
.subckt napix_integrator VDDA VSS VCM SUM OUT AZH AZL IB PDH PDL

* mirror the bias
XMB IB IB VSS VSS sg13_hv_nmos w=4u l=2u $ reference diode for the 5 uA bias
XMT TAIL IB VSS VSS sg13_hv_nmos w=4u l=2u m=2 $ tail, 10 uA
XM7 OUT IB VSS VSS sg13_hv_nmos w=4u l=2u m=5 $ output sink, 25 uA covers the 8.5 uA line plus transients

* compare SUM with VCM
* Each input is four 10/2 um fingers, 80 um2 for 0.8 mV threshold sigma, placed A B B A A B B A between dummies.
XMD1 VSS VSS VSS VSS sg13_hv_nmos w=10u l=2u $ dummy
XM1A X SUM TAIL VSS sg13_hv_nmos w=10u l=2u
XM2A Y VCM TAIL VSS sg13_hv_nmos w=10u l=2u
XM2B Y VCM TAIL VSS sg13_hv_nmos w=10u l=2u
XM1B X SUM TAIL VSS sg13_hv_nmos w=10u l=2u
XM1C X SUM TAIL VSS sg13_hv_nmos w=10u l=2u
XM2C Y VCM TAIL VSS sg13_hv_nmos w=10u l=2u
XM2D Y VCM TAIL VSS sg13_hv_nmos w=10u l=2u
XM1D X SUM TAIL VSS sg13_hv_nmos w=10u l=2u
XMD2 VSS VSS VSS VSS sg13_hv_nmos w=10u l=2u $ dummy

* mirror the pair's current
* The diode XM3 and the output XM4 are two 4/1 um fingers each, moderate inversion at 5 uA, placed A B B A between dummies.
XMD3 VDDA VDDA VDDA VDDA sg13_hv_pmos w=4u l=1u $ dummy
XM3A X X VDDA VDDA sg13_hv_pmos w=4u l=1u
XM4A Y X VDDA VDDA sg13_hv_pmos w=4u l=1u
XM4B Y X VDDA VDDA sg13_hv_pmos w=4u l=1u
XM3B X X VDDA VDDA sg13_hv_pmos w=4u l=1u
XMD4 VDDA VDDA VDDA VDDA sg13_hv_pmos w=4u l=1u $ dummy

* drive the output
XM6 OUT Y VDDA VDDA sg13_hv_pmos w=8u l=1u m=8 $ output driver, wide for gm at 25 uA and a high second pole

* compensate the loop
XRZ Y CZ VSS rppd w=0.5u l=19u $ 10 kOhm, puts the zero just above the unity-gain frequency
XCC CZ OUT cap_cmim w=36u l=36u $ 1.95 pF, unity gain near 7 MHz

* integrate onto C_INT
* The top plate faces SUM so that the larger bottom-plate parasitic loads the driven output, not the virtual ground.
XCI1 SUM OUT cap_cmim w=63.2u l=63.2u $ 6 pF quarter of C_INT
XCI2 SUM OUT cap_cmim w=63.2u l=63.2u $ 6 pF quarter of C_INT
XCI3 SUM OUT cap_cmim w=63.2u l=63.2u $ 6 pF quarter of C_INT
XCI4 SUM OUT cap_cmim w=63.2u l=63.2u $ 6 pF quarter of C_INT

* short C_INT during auto-zero
XMAZN OUT AZH SUM VSS sg13_hv_nmos w=1u l=0.45u $ small, charge on 24 pF stays under 0.1 mV
XMAZP OUT AZL SUM VDDA sg13_hv_pmos w=1u l=0.4u $ carries the conduction at VCM, where the NMOS is weak

* cut every branch in power-down
* OUT is pulled to VSS so that the comparator input rests low and draws nothing.
XMPB IB PDH VSS VSS sg13_hv_nmos w=1u l=0.45u $ grounds the bias gates
XMPY Y PDL VDDA VDDA sg13_hv_pmos w=1u l=0.4u $ turns the output driver off
XMPO OUT PDH VSS VSS sg13_hv_nmos w=1u l=0.45u $ output pull-down
.ends napix_integrator
