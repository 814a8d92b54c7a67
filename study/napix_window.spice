* napix tile window switch and pedestal sink for the 16 by 16 study
.subckt napix_window VDDA VSS TILE LINE DUMP SEL SELB NBGQ NCAS

* steer the tile to the summing line or the dump
XMLN TILE SEL LINE VSS sg13_hv_nmos w=1u l=0.45u $ as the product's SUM switch
XMLP TILE SELB LINE VDDA sg13_hv_pmos w=1u l=0.4u
XMDN TILE SELB DUMP VSS sg13_hv_nmos w=1u l=0.45u $ NMOS alone, the dump sits near 1 V

* sink the tile's reset current on the tile side, so that it follows the tile
XMCP TILE NCAS NP VSS sg13_hv_nmos w=2u l=2u $ cascode unit
XMBP NP NBGQ VSS VSS sg13_hv_nmos w=2u l=8u $ one unit at a quarter density, 62.5 nA for 16 M4 at 3.9 nA
.ends napix_window
