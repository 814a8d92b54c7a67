* napix bias generator
.subckt napix_bias VDDA VSS IREF PDH PDL VRST IPED IDEINT IBINT IBCMP

* mirror the reference
XRREF IREF NBG VSS rhigh w=1u l=21u $ 31 kohm at 10 uA, holds the mirror drains near 0.3 V
XMCR NBG IREF NX VSS sg13_hv_nmos w=2u l=2u m=40 $ cascode unit, 40 x 0.25 uA
XMBR NX NBG VSS VSS sg13_hv_nmos w=2u l=8u m=40 $ mirror unit, 16 um2 for about 2% unit matching

* sink the pixel branch and the pedestal
XMCV VRST IREF NV VSS sg13_hv_nmos w=2u l=2u m=4 $ cascode unit
XMBV NV NBG VSS VSS sg13_hv_nmos w=2u l=8u m=4 $ 4 units, 1.00 uA
XMCP IPED IREF NP VSS sg13_hv_nmos w=2u l=2u m=1 $ cascode unit
XMBP NP NBG VSS VSS sg13_hv_nmos w=2u l=8u m=1 $ 1 unit, 0.25 uA, a quarter of VRST

* sink the de-integration current
* A half-width unit takes the sink to 8.5 units, so the focused spot stays under full scale at fast and cold.
XMCD IDEINT IREF ND VSS sg13_hv_nmos w=2u l=2u m=8 $ cascode unit, keeps 0.5% down to 0.45 V
XMBD ND NBG VSS VSS sg13_hv_nmos w=2u l=8u m=8 $ 8 units, 2.0 uA
XMCDH IDEINT IREF ND VSS sg13_hv_nmos w=1u l=2u $ half cascode unit
XMBDH ND NBG VSS VSS sg13_hv_nmos w=1u l=8u $ half unit, 2.125 uA in all

* source the amplifier tails
XMCT PBG IREF NT VSS sg13_hv_nmos w=2u l=2u m=10 $ cascode unit
XMBT NT NBG VSS VSS sg13_hv_nmos w=2u l=8u m=10 $ 10 units, 2.5 uA
XMPR PBG PBG VDDA VDDA sg13_hv_pmos w=2u l=6u m=2 $ 1.25 uA unit, long against length modulation
XMPI IBINT PBG VDDA VDDA sg13_hv_pmos w=2u l=6u m=4 $ 4 units, 5 uA
XMPC IBCMP PBG VDDA VDDA sg13_hv_pmos w=2u l=6u m=4 $ 4 units, 5 uA

* clamp every branch in power-down
XMSI IREF PDH VSS VSS sg13_hv_nmos w=2u l=0.45u $ holds the 10 uA reference under 10 mV
XMSB NBG PDH VSS VSS sg13_hv_nmos w=1u l=0.45u $ minimum switch, gate node only
XMSP PBG PDL VDDA VDDA sg13_hv_pmos w=1u l=0.4u $ minimum switch, gate node only
XMSV VRST PDL VDDA VDDA sg13_hv_pmos w=2u l=0.4u $ lifts the 6 pF line to VDDA in under 0.1 us
.ends napix_bias
