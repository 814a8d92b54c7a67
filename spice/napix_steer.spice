* napix current steering
.subckt napix_steer VDDA VSS SLA SUM OUT IDEINT INTH INTL DEINTH DEINTL
* array line to SUM while INT, never closed with another path
XMNA1 A INTL VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMNA2 A BD VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMNA3 A DD VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMPA1 A1 INTL VDDA VDDA sg13_hv_pmos w=1.5u l=0.4u $ three in series, widened to keep the edge near the inverters'
XMPA2 A2 BD A1 VDDA sg13_hv_pmos w=1.5u l=0.4u
XMPA3 A DD A2 VDDA sg13_hv_pmos w=1.5u l=0.4u
XMNA4 AB A VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMPA4 AB A VDDA VDDA sg13_hv_pmos w=1u l=0.4u
XMNA5 AD AB VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMPA5 AD AB VDDA VDDA sg13_hv_pmos w=1u l=0.4u
* array line to OUT outside INT and DEINT
XMNB1 B INTH VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMNB2 B DEINTH VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMNB3 B AD VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMPB1 B1 INTH VDDA VDDA sg13_hv_pmos w=1.5u l=0.4u
XMPB2 B2 DEINTH B1 VDDA sg13_hv_pmos w=1.5u l=0.4u
XMPB3 B AD B2 VDDA sg13_hv_pmos w=1.5u l=0.4u
XMNB4 BB B VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMPB4 BB B VDDA VDDA sg13_hv_pmos w=1u l=0.4u
XMNB5 BD BB VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMPB5 BD BB VDDA VDDA sg13_hv_pmos w=1u l=0.4u
* array line to the dump during DEINT
XMND1 D DEINTL VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMND2 D AD VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMPD1 D1 DEINTL VDDA VDDA sg13_hv_pmos w=1u l=0.4u
XMPD2 D AD D1 VDDA sg13_hv_pmos w=1u l=0.4u
XMND4 DB D VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMPD4 DB D VDDA VDDA sg13_hv_pmos w=1u l=0.4u
XMND5 DD DB VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMPD5 DD DB VDDA VDDA sg13_hv_pmos w=1u l=0.4u
* de-integration sink to SUM while DEINT
XMNE1 E DEINTL VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMNE2 E FD VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMPE1 E1 DEINTL VDDA VDDA sg13_hv_pmos w=1u l=0.4u
XMPE2 E FD E1 VDDA sg13_hv_pmos w=1u l=0.4u
XMNE4 EB E VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMPE4 EB E VDDA VDDA sg13_hv_pmos w=1u l=0.4u
XMNE5 ED EB VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMPE5 ED EB VDDA VDDA sg13_hv_pmos w=1u l=0.4u
* de-integration sink to OUT otherwise
XMNF1 F DEINTH VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMNF2 F ED VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMPF1 F1 DEINTH VDDA VDDA sg13_hv_pmos w=1u l=0.4u
XMPF2 F ED F1 VDDA sg13_hv_pmos w=1u l=0.4u
XMNF4 FB F VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMPF4 FB F VDDA VDDA sg13_hv_pmos w=1u l=0.4u
XMNF5 FD FB VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMPF5 FD FB VDDA VDDA sg13_hv_pmos w=1u l=0.4u
* switches
XMSA1 SLA A SUM VSS sg13_hv_nmos w=1u l=0.45u $ small: its channel charge is 1 fC against a 106 fC LSB
XMSA2 SLA AB SUM VDDA sg13_hv_pmos w=1u l=0.4u $ PMOS half carries the gate drive at VCM near 2 V
XMSB1 SLA B OUT VSS sg13_hv_nmos w=1u l=0.45u
XMSB2 SLA BB OUT VDDA sg13_hv_pmos w=1u l=0.4u
XMSD SLA D DUMP VSS sg13_hv_nmos w=2u l=0.45u $ NMOS alone, the dump sits near 1 V
XMCL DUMP VSS VSS DUMP sg13_hv_pmos w=10u l=0.4u $ dump clamp in its own well, sinks an over-range array
XMSE1 IDEINT E SUM VSS sg13_hv_nmos w=1u l=0.45u
XMSE2 IDEINT EB SUM VDDA sg13_hv_pmos w=1u l=0.4u
XMSF1 IDEINT F OUT VSS sg13_hv_nmos w=1u l=0.45u
XMSF2 IDEINT FB OUT VDDA sg13_hv_pmos w=1u l=0.4u
.ends napix_steer
