napix 16 by 16 study, the specification's spots inside a window
* One drawn tile on the study's bias block, the other 960 reference units as one device, with every
* storage node forced to the drop of a pixel lit for the corner's searched exposure. The drops are
* those of the specification's 64 nA: 16 nA a pixel on four pixels, and the same light spread evenly
* over windows of 1, 4 and 16 tiles (4, 1 and 0.25 nA a pixel). The codes are those of an ideal
* converter, 64 I_SUM / I_DEINT, with no pedestal, coupling, offset or delay.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/tb/reference.spice
.include @ROOT@/study/napix_bias16.spice
.param clock=50n
.param drop16='(sqrt(sense_c0**2 + 2*sense_c1*16n*spot_exposure*clock) - sense_c0)/sense_c1'
.param drop4='(sqrt(sense_c0**2 + 2*sense_c1*4n*spot_exposure*clock) - sense_c0)/sense_c1'
.param drop1='(sqrt(sense_c0**2 + 2*sense_c1*1n*spot_exposure*clock) - sense_c0)/sense_c1'
.param drop025='(sqrt(sense_c0**2 + 2*sense_c1*0.25n*spot_exposure*clock) - sense_c0)/sense_c1'

* supply, reference and bias
VVDDA vdda 0 {vdd}
XREF vdda irefd iref napix_reference
IREF irefd 0 10u
XBIAS vdda 0 iref 0 vdda vrst ideint ibint ibcmp nbgq ncas napix_bias16
XLOADINT ibint ibint 0 0 sg13_hv_nmos w=2u l=1u
XLOADCMP ibcmp ibcmp 0 0 sg13_hv_nmos w=2u l=1u
XUNITS vrst vrst vdda vdda sg13_hv_pmos w=0.5u l=2u m=960
VHOLD hold 0 {0.6*vdd}
VPLINE hold line 0
VPDEINT hold ideint 0

* tile with its storage nodes at VRST less the drop
EDROP pdref 0 vrst 0 1
VDROP pdref pd 0
VD16 d16 0 {drop16}
VD4 d4 0 {drop4}
VD1 d1 0 {drop1}
VD025 d025 0 {drop025}
XT vdda 0 vrst line vdda 0 pd pd pd pd pd pd pd pd pd pd pd pd pd pd pd pd napix_tile

* dump clamp of today's steering block, carrying an over-range line of 64 and of 256 pixels
ICL64 0 cl64 0
XMCL64 cl64 0 0 cl64 sg13_hv_pmos w=10u l=0.4u
ICL256 0 cl256 0
XMCL256 cl256 0 0 cl256 sg13_hv_pmos w=10u l=0.4u

.control
set num_threads=1
* read the tile at each drop
op
let ideint_a = i(vpdeint)
set ideintv = "$&ideint_a"
let rest = -i(vpline)
set restv = "$&rest"
let drop16_v = v(d16)
let drop4_v = v(d4)
let drop1_v = v(d1)
let drop025_v = v(d025)
set d16v = "$&drop16_v"
set d4v = "$&drop4_v"
set d1v = "$&drop1_v"
set d025v = "$&drop025_v"
echo "figure drop16_v = $d16v"
echo "figure drop025_v = $d025v"
alter vdrop dc = $d16v
op
let focused_a = (-i(vpline) - $restv)/16
set focusedv = "$&focused_a"
alter vdrop dc = $d4v
op
let w1_a = (-i(vpline) - $restv)/16
set w1v = "$&w1_a"
alter vdrop dc = $d1v
op
let w4_a = (-i(vpline) - $restv)/16
set w4v = "$&w4_a"
alter vdrop dc = $d025v
op
let w16_a = (-i(vpline) - $restv)/16
set w16v = "$&w16_a"
alter vdrop dc = 0.7
op
let top_a = (-i(vpline) - $restv)/16
set topv = "$&top_a"

* codes of an ideal converter and the ratio in each window
let focused_code = 64*4*$focusedv/$ideintv
let uniform1_code = 64*16*$w1v/$ideintv
let uniform4_code = 64*64*$w4v/$ideintv
let uniform16_code = 64*256*$w16v/$ideintv
let ratio1 = focused_code/uniform1_code
let ratio4 = focused_code/uniform4_code
let ratio16 = focused_code/uniform16_code
let full_scale_ua = 4*$ideintv*1e6
let focused_pixel_ua = $focusedv*1e6
let pixels_to_full_scale = 4*$ideintv/$focusedv

echo "figure focused_code = $&focused_code"
echo "figure uniform1_code = $&uniform1_code"
echo "figure uniform4_code = $&uniform4_code"
echo "figure uniform16_code = $&uniform16_code"
echo "figure ratio1 = $&ratio1"
echo "figure ratio4 = $&ratio4"
echo "figure ratio16 = $&ratio16"
echo "figure full_scale_ua = $&full_scale_ua"
echo "figure focused_pixel_ua = $&focused_pixel_ua"
echo "figure pixels_to_full_scale = $&pixels_to_full_scale"

* dump clamp at the over-range lines
let top64 = 64*$topv
let top256 = 256*$topv
let over64_ua = top64*1e6
let over256_ua = top256*1e6
echo "figure over64_ua = $&over64_ua"
echo "figure over256_ua = $&over256_ua"
alter icl64 dc = $&top64
alter icl256 dc = $&top256
op
let dump64_v = v(cl64)
let dump256_v = v(cl256)
echo "figure dump64_v = $&dump64_v"
echo "figure dump256_v = $&dump256_v"
echo "deck complete"
.endc
.end
