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
* Each input is two 2.5/1 um fingers, placed A B B A between dummies. The pair is small because
* the gain stage divides its offset and Y drives the gate of XM2.
XMD1 VSS VSS VSS VSS sg13_hv_nmos w=2.5u l=1u $ dummy, as wide as a finger
XM1A A REF TAIL VSS sg13_hv_nmos w=2.5u l=1u
XM2A B Y TAIL VSS sg13_hv_nmos w=2.5u l=1u
XM2B B Y TAIL VSS sg13_hv_nmos w=2.5u l=1u
XM1B A REF TAIL VSS sg13_hv_nmos w=2.5u l=1u
XMD2 VSS VSS VSS VSS sg13_hv_nmos w=2.5u l=1u $ dummy, as wide as a finger

* The cross-coupled pair is 3/4 of the diode load, so the gain rises about fourfold with no latching.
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

* The diodes and the cross-coupled pair are two fingers each, 0.5/1 um and 0.55/1 um, placed
* in common centroid between dummies so that the 1.1 ratio, and with it the hysteresis, holds
* on both sides.
XMD3 VSS VSS VSS VSS sg13_hv_nmos w=0.5u l=1u $ dummy, as wide as a diode finger
XM9A D D VSS VSS sg13_hv_nmos w=0.5u l=1u $ diode load
XM9CA D Z VSS VSS sg13_hv_nmos w=0.55u l=1u $ cross-coupled
XM10CA Z D VSS VSS sg13_hv_nmos w=0.55u l=1u $ cross-coupled
XM10A Z Z VSS VSS sg13_hv_nmos w=0.5u l=1u $ diode load
XM10B Z Z VSS VSS sg13_hv_nmos w=0.5u l=1u $ diode load
XM10CB Z D VSS VSS sg13_hv_nmos w=0.55u l=1u $ cross-coupled
XM9CB D Z VSS VSS sg13_hv_nmos w=0.55u l=1u $ cross-coupled
XM9B D D VSS VSS sg13_hv_nmos w=0.5u l=1u $ diode load
XMD4 VSS VSS VSS VSS sg13_hv_nmos w=0.5u l=1u $ dummy, as wide as a diode finger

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
