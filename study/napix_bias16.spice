* napix bias generator for the 16 by 16 study
.subckt napix_bias16 VDDA VSS IREF PDH PDL VRST IDEINT IBINT IBCMP NBGQ NCAS

* take the reference in through the power-down switch
XMSI IREF PDL NBG VSS sg13_hv_nmos w=2u l=0.45u

* mirror the reference
XMCR NBG NCAS NX VSS sg13_hv_nmos w=2u l=2u m=40
XMBR NX NBG VSS VSS sg13_hv_nmos w=2u l=8u m=40

* bias the cascode gates
XMK PK NBG VSS VSS sg13_hv_nmos w=2u l=8u m=4
XMKH PK NBG VSS VSS sg13_hv_nmos w=1u l=8u m=2
XMPK PK PK VDDA VDDA sg13_hv_pmos w=2u l=6u
XMPKO NCAS PK VDDA VDDA sg13_hv_pmos w=2u l=6u
XRC1 NCAS NR VSS rhigh w=1u l=84u
XRC2 NR NCD VSS rhigh w=1u l=84u
XMKD NCD NCD VSS VSS sg13_hv_nmos w=2u l=8u m=4
XMKDH NCD NCD VSS VSS sg13_hv_nmos w=1u l=8u m=2

* sink the pixel branch
XMCV VRST NCAS NV VSS sg13_hv_nmos w=2u l=2u m=16 $ cascode unit
XMBV NV NBG VSS VSS sg13_hv_nmos w=2u l=8u m=16 $ 16 units, 4.00 uA, keeps 3.9 nA a reference unit over 1024 units

* bias the tiles' pedestal sinks at a quarter of the unit density
* Four units' 1 uA, turned round by a PMOS mirror, feeds 16 cascoded units in parallel, so a single
* unit on NBGQ sinks 62.5 nA with the unit's own geometry. In the dark-window deck four units in
* series sank 1.3 to 1.5% more than a tile's reset current, and one quarter-width unit 14 to 18% less.
* The chain sets all 16 sinks at once, so it is four units wide to halve its mismatch.
XMCQS PQ NCAS NQS VSS sg13_hv_nmos w=2u l=2u m=4 $ cascode unit
XMBQS NQS NBG VSS VSS sg13_hv_nmos w=2u l=8u m=4 $ 4 units, 1.00 uA
XMPQ PQ PQ VDDA VDDA sg13_hv_pmos w=2u l=6u m=4
XMPQO NBGQ PQ VDDA VDDA sg13_hv_pmos w=2u l=6u m=4
XMCQ NBGQ NCAS NQ VSS sg13_hv_nmos w=2u l=2u m=16 $ cascode unit
XMBQ NQ NBGQ VSS VSS sg13_hv_nmos w=2u l=8u m=16 $ 16 units at 62.5 nA each

* sink the de-integration current
XMCD IDEINT NCAS ND VSS sg13_hv_nmos w=2u l=2u m=8
XMBD ND NBG VSS VSS sg13_hv_nmos w=2u l=8u m=8
XMCDH IDEINT NCAS ND VSS sg13_hv_nmos w=1u l=2u
XMBDH ND NBG VSS VSS sg13_hv_nmos w=1u l=8u

* source the amplifier tails
XMCT PBG NCAS NT VSS sg13_hv_nmos w=2u l=2u m=10
XMBT NT NBG VSS VSS sg13_hv_nmos w=2u l=8u m=10
XMPR PBG PBG VDDA VDDA sg13_hv_pmos w=2u l=6u m=2
XMPI IBINT PBG VDDA VDDA sg13_hv_pmos w=2u l=6u m=4
XMPC IBCMP PBG VDDA VDDA sg13_hv_pmos w=2u l=6u m=4

* clamp every branch in power-down
XMSB NBG PDH VSS VSS sg13_hv_nmos w=1u l=0.45u
XMSC NCAS PDH VSS VSS sg13_hv_nmos w=1u l=0.45u
XMSK PK PDL VDDA VDDA sg13_hv_pmos w=1u l=0.4u
XMSP PBG PDL VDDA VDDA sg13_hv_pmos w=1u l=0.4u
XMSPQ PQ PDL VDDA VDDA sg13_hv_pmos w=1u l=0.4u
XMSQ NBGQ PDH VSS VSS sg13_hv_nmos w=1u l=0.45u
XMSV VRST PDL VDDA VDDA sg13_hv_pmos w=4u l=0.4u $ twice the product's, lifts the 24 pF line in about 0.2 us
.ends napix_bias16
