* napix level shifter up
.subckt napix_shift_up VDDA VDDD VSS IN OUTH OUTL

* invert the input on VDDD
XMPI INB IN VDDD VDDD sg13_hv_pmos w=2u l=0.4u $ wide for 1.08 V gate drive at slow_cold
XMNI INB IN VSS VSS sg13_hv_nmos w=1u l=0.45u $ minimum length

* latch the level at VDDA
XMN1 QB IN VSS VSS sg13_hv_nmos w=4u l=0.45u $ overpowers the latch pmos at 1.08 V gate drive
XMN2 Q INB VSS VSS sg13_hv_nmos w=4u l=0.45u $ same as XMN1
XMP1 QB Q VDDA VDDA sg13_hv_pmos w=0.5u l=0.8u $ weak, loses to the pull-down at every corner
XMP2 Q QB VDDA VDDA sg13_hv_pmos w=0.5u l=0.8u $ same as XMP1

* buffer both latch nodes
XMPA QBB QB VDDA VDDA sg13_hv_pmos w=2u l=0.4u $ small load on the latch
XMNA QBB QB VSS VSS sg13_hv_nmos w=1u l=0.45u $ small load on the latch
XMPB QQ Q VDDA VDDA sg13_hv_pmos w=2u l=0.4u $ same as XMPA
XMNB QQ Q VSS VSS sg13_hv_nmos w=1u l=0.45u $ same as XMNA

* drive the switch gate lines
XMPH OUTH QQ VDDA VDDA sg13_hv_pmos w=4u l=0.4u $ 2.4 ns edge into 0.5 pF at slow_cold
XMNH OUTH QQ VSS VSS sg13_hv_nmos w=2u l=0.45u $ 1.6 ns edge into 0.5 pF
XMPL OUTL QBB VDDA VDDA sg13_hv_pmos w=4u l=0.4u $ same as XMPH
XMNL OUTL QBB VSS VSS sg13_hv_nmos w=2u l=0.45u $ same as XMNH
.ends napix_shift_up
