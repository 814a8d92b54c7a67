* napix comparator
.subckt napix_comparator VDDA VSS INP OUT IB AZL PDH PDL

* mirror the bias
XMB IB IB VSS VSS sg13_hv_nmos w=4u l=2u $ reference diode for the 5 uA bias
XMT TAIL IB VSS VSS sg13_hv_nmos w=4u l=2u m=2 $ tail, 10 uA
XMBN PB IB VSS VSS sg13_hv_nmos w=1u l=2u $ 1.25 uA into the PMOS bias diode
XMBP PB PB VDDA VDDA sg13_hv_pmos w=1u l=2u $ PMOS bias diode

* store the start level
* During auto-zero the gain stage is closed on itself and its trip level is sampled onto REF, so the
* preamplifier flips where OUT returns to its auto-zero level, whatever the offsets of both amplifiers.
XCS G INP cap_cmim w=36.5u l=36.5u $ 2 pF, holds the switch charge under 0.5 mV
XMG Y G VDDA VDDA sg13_hv_pmos w=4u l=0.5u $ gain stage, short for a fast and moderate gain
XMGS Y IB VSS VSS sg13_hv_nmos w=4u l=2u $ 5 uA sink, slews Y back from VDDA within 10 ns
XMAZ G AZL Y VDDA sg13_hv_pmos w=0.3u l=0.4u $ small, its charge lands on G
XMREF Y AZL REF VDDA sg13_hv_pmos w=0.3u l=0.4u $ samples the trip level
XCREF REF VSS cap_cmim w=12u l=12u $ 0.2 pF, its switch charge is divided by the stage gain

* preamplify
* The cross-coupled pair is 3/4 of the diode load, so the gain rises about fourfold with no latching.
XM1 A REF TAIL VSS sg13_hv_nmos w=5u l=1u $ input, small: the gain stage divides its offset and Y drives its gate
XM2 B Y TAIL VSS sg13_hv_nmos w=5u l=1u $ input, matched to XM1
XM3 A A VDDA VDDA sg13_hv_pmos w=4u l=1u $ diode load
XM4 B B VDDA VDDA sg13_hv_pmos w=4u l=1u $ diode load
XM5 A B VDDA VDDA sg13_hv_pmos w=3u l=1u $ cross-coupled load, 0.75 of the diode
XM6 B A VDDA VDDA sg13_hv_pmos w=3u l=1u $ cross-coupled load, 0.75 of the diode

* latch the decision
* The cross-coupled NMOS are 1.1 times the diodes, which gives the latch a small hysteresis.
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
