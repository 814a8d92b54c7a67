* napix comparator
.subckt napix_comparator VDDA VSS INP INN OUT IB PDH PDL

* mirror the bias
XMB IB IB VSS VSS sg13_hv_nmos w=4u l=2u $ reference diode for the 5 uA bias
XMT TAIL IB VSS VSS sg13_hv_nmos w=4u l=2u m=2 $ tail, 10 uA
XMBN PB IB VSS VSS sg13_hv_nmos w=1u l=2u $ 1.25 uA into the PMOS bias diode
XMBP PB PB VDDA VDDA sg13_hv_pmos w=1u l=2u $ PMOS bias diode

* preamplify
* The cross-coupled pair is 3/4 of the diode load, so the gain rises about fourfold with no latching.
XM1 A INP TAIL VSS sg13_hv_nmos w=20u l=2u $ input, 40 um2 for 1.1 mV threshold sigma
XM2 B INN TAIL VSS sg13_hv_nmos w=20u l=2u $ input, matched to XM1
XM3 A A VDDA VDDA sg13_hv_pmos w=4u l=1u $ diode load
XM4 B B VDDA VDDA sg13_hv_pmos w=4u l=1u $ diode load
XM5 A B VDDA VDDA sg13_hv_pmos w=3u l=1u $ cross-coupled load, 0.75 of the diode
XM6 B A VDDA VDDA sg13_hv_pmos w=3u l=1u $ cross-coupled load, 0.75 of the diode

* latch the decision
* The cross-coupled NMOS are 1.1 times the diodes, which puts the thresholds about 0.65 mV either side of INN.
* Z then never rests between its two levels, so the following stages draw no crowbar current
* while INP idles at the threshold during auto-zero and idle.
XM7 Z A VDDA VDDA sg13_hv_pmos w=5u l=1u $ 1.25 times the preamplifier diode
XM8 D B VDDA VDDA sg13_hv_pmos w=5u l=1u $ 1.25 times the preamplifier diode
XM9 D D VSS VSS sg13_hv_nmos w=1u l=1u $ diode load
XM10 Z Z VSS VSS sg13_hv_nmos w=1u l=1u $ diode load
XM9C D Z VSS VSS sg13_hv_nmos w=1.1u l=1u $ cross-coupled, 1.1 of the diode
XM10C Z D VSS VSS sg13_hv_nmos w=1.1u l=1u $ cross-coupled, 1.1 of the diode

* restore the logic level
XM11 ZB Z VSS VSS sg13_hv_nmos w=2u l=1u $ twice XM10, sinks well over the load once Z is high
XM12 ZB PB VDDA VDDA sg13_hv_pmos w=2u l=2u $ 2.5 uA pull-up, bounds the restore current
XM13 OUT ZB VSS VSS sg13_hv_nmos w=1u l=0.45u $ output inverter, sharp edges into a few fF
XM14 OUT ZB VDDA VDDA sg13_hv_pmos w=2u l=0.4u $ output inverter

* cut every branch in power-down
XMPB IB PDH VSS VSS sg13_hv_nmos w=1u l=0.45u $ grounds the bias gates
XMPA A PDL VDDA VDDA sg13_hv_pmos w=0.5u l=0.4u $ turns XM7 off
XMPC B PDL VDDA VDDA sg13_hv_pmos w=0.5u l=0.4u $ turns XM8 off
XMPZ Z PDH VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ holds the latch low
XMPD D PDH VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ holds the latch low
XMPG PB PDL VDDA VDDA sg13_hv_pmos w=0.5u l=0.4u $ turns XM12 off
XMPO ZB PDL VDDA VDDA sg13_hv_pmos w=0.5u l=0.4u $ holds OUT low
.ends napix_comparator
