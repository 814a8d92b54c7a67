* napix bias generator
.subckt napix_bias VDDA VSS IREF PDH PDL VRST IPED IDEINT IBINT IBCMP

* take the reference in through the power-down switch
XMSI IREF PDL NBG VSS sg13_hv_nmos w=2u l=0.45u $ series switch, about 1 kohm at slow_cold

* mirror the reference
* The pin drives the mirror gate directly, so a host's cable capacitance settles on 1/gm, not on a resistor.
XMCR NBG NCAS NX VSS sg13_hv_nmos w=2u l=2u m=40 $ cascode unit, 40 x 0.25 uA
XMBR NX NBG VSS VSS sg13_hv_nmos w=2u l=8u m=40 $ mirror unit, 16 um2 for about 2% unit matching

* bias the cascode gates
* The copy that feeds the cascode bias has no cascode of its own, so the bias cannot rest at zero.
XMK PK NBG VSS VSS sg13_hv_nmos w=2u l=8u m=4 $ 1.25 uA copy, four units and two halves
XMKH PK NBG VSS VSS sg13_hv_nmos w=1u l=8u m=2 $ fifth unit split in halves to keep the copy centred
XMPK PK PK VDDA VDDA sg13_hv_pmos w=2u l=6u $ 1.25 uA unit diode
XMPKO NCAS PK VDDA VDDA sg13_hv_pmos w=2u l=6u $ 1.25 uA into the cascode bias
XRC1 NCAS NR VSS rhigh w=1u l=84u $ 124 kohm half
XRC2 NR NCD VSS rhigh w=1u l=84u $ 124 kohm half, 0.31 V at 1.25 uA holds the mirror drains near 0.3 V
XMKD NCD NCD VSS VSS sg13_hv_nmos w=2u l=8u m=4 $ at the mirror's current density, so NCD follows NBG
XMKDH NCD NCD VSS VSS sg13_hv_nmos w=1u l=8u m=2 $ fifth unit split in halves to keep the diode centred

* sink the pixel branch and the pedestal
XMCV VRST NCAS NV VSS sg13_hv_nmos w=2u l=2u m=4 $ cascode unit
XMBV NV NBG VSS VSS sg13_hv_nmos w=2u l=8u m=4 $ 4 units, 1.00 uA
XMCP IPED NCAS NP VSS sg13_hv_nmos w=2u l=2u m=1 $ cascode unit
XMBP NP NBG VSS VSS sg13_hv_nmos w=2u l=8u m=1 $ 1 unit, 0.25 uA, a quarter of VRST

* sink the de-integration current
* A half-width unit takes the sink to 8.5 units, so the focused spot stays under full scale at fast and cold.
XMCD IDEINT NCAS ND VSS sg13_hv_nmos w=2u l=2u m=8 $ cascode unit, keeps 0.5% down to 0.45 V
XMBD ND NBG VSS VSS sg13_hv_nmos w=2u l=8u m=8 $ 8 units, 2.0 uA
XMCDH IDEINT NCAS ND VSS sg13_hv_nmos w=1u l=2u $ half cascode unit
XMBDH ND NBG VSS VSS sg13_hv_nmos w=1u l=8u $ half unit, 2.125 uA in all

* source the amplifier tails
XMCT PBG NCAS NT VSS sg13_hv_nmos w=2u l=2u m=10 $ cascode unit
XMBT NT NBG VSS VSS sg13_hv_nmos w=2u l=8u m=10 $ 10 units, 2.5 uA
XMPR PBG PBG VDDA VDDA sg13_hv_pmos w=2u l=6u m=2 $ 1.25 uA unit, long against length modulation
XMPI IBINT PBG VDDA VDDA sg13_hv_pmos w=2u l=6u m=4 $ 4 units, 5 uA
XMPC IBCMP PBG VDDA VDDA sg13_hv_pmos w=2u l=6u m=4 $ 4 units, 5 uA

* clamp every branch in power-down
XMSB NBG PDH VSS VSS sg13_hv_nmos w=1u l=0.45u $ minimum switch, gate node only
XMSC NCAS PDH VSS VSS sg13_hv_nmos w=1u l=0.45u $ minimum switch, gate node only
XMSK PK PDL VDDA VDDA sg13_hv_pmos w=1u l=0.4u $ minimum switch, gate node only
XMSP PBG PDL VDDA VDDA sg13_hv_pmos w=1u l=0.4u $ minimum switch, gate node only
XMSV VRST PDL VDDA VDDA sg13_hv_pmos w=2u l=0.4u $ lifts the 6 pF line to VDDA in under 0.1 us
.ends napix_bias
