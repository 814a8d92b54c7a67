napix 16 by 16 study, summing-line capacitance of a tile
* One drawn tile at reset current, its 64 reference units fed 250 nA, seen from the line three ways:
* directly as in today's array, through a selected window switch, and as a deselected tile whose
* switch is open and whose side sits on the dump. Each capacitance is the line current's imaginary
* part at 100 kHz over 2 pi f, with the line held at VCM.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/tb/reference.spice
.include @ROOT@/study/napix_window.spice
.include @ROOT@/study/napix_bias16.spice

VVDDA vdda 0 {vdd}
VDUMP dump 0 1.0
XREF vdda irefd iref napix_reference
IREF irefd 0 10u
XBIAS vdda 0 iref 0 vdda vrstb ideint ibint ibcmp nbgq ncas napix_bias16
VPDEINT ideint hold 0
VHOLD hold 0 {0.6*vdd}
XLOADINT ibint ibint 0 0 sg13_hv_nmos w=2u l=1u
XLOADCMP ibcmp ibcmp 0 0 sg13_hv_nmos w=2u l=1u

* tile straight on the line
IVA vra 0 250n
XTA vdda 0 vra la vdda 0 vra vra vra vra vra vra vra vra vra vra vra vra vra vra vra vra napix_tile
VLA la 0 {0.6*vdd} ac 1

* tile through a selected window switch
IVB vrb 0 250n
XTB vdda 0 vrb tb vdda 0 vrb vrb vrb vrb vrb vrb vrb vrb vrb vrb vrb vrb vrb vrb vrb vrb napix_tile
XWB vdda 0 tb lb dump vdda 0 nbgq ncas napix_window
VLB lb 0 {0.6*vdd} ac 1

* deselected tile, its side on the dump
IVC vrc 0 250n
XTC vdda 0 vrc tc 0 vdda vrc vrc vrc vrc vrc vrc vrc vrc vrc vrc vrc vrc vrc vrc vrc vrc napix_tile
XWC vdda 0 tc lc dump 0 vdda nbgq ncas napix_window
VLC lc 0 {0.6*vdd} ac 1

.control
set num_threads=1
ac lin 1 100k 100k
let c_direct_ff = -imag(i(vla))/(2*pi*100e3)*1e15
let c_selected_ff = -imag(i(vlb))/(2*pi*100e3)*1e15
let c_deselected_ff = -imag(i(vlc))/(2*pi*100e3)*1e15
* today's 2.05 pF line load less four tiles, plus sixteen selected tiles and three more spine segments
let line16_pf = 2.05 - 4*c_direct_ff/1000 + 16*c_selected_ff/1000 + 0.18
echo "figure c_direct_ff = $&c_direct_ff"
echo "figure c_selected_ff = $&c_selected_ff"
echo "figure c_deselected_ff = $&c_deselected_ff"
echo "figure line16_pf = $&line16_pf"
echo "deck complete"
.endc
.end
