napix 16 by 16 study, dark windows of 1, 4 and 16 tiles
* Sixteen drawn tiles on one summing line, each steered by its window switch with its own pedestal
* sink. Every storage node of a selected tile is forced to VRST less the drop through an open
* shutter, and the deselected tiles hold reset with their shutters off. The line is held at VCM, so
* the printed current is what a dark frame would integrate at that drop. The drops are zero, the
* corner's mean pedestal, 2 mV above VRST and 0.5 mV below it.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/tb/reference.spice
.include @ROOT@/study/napix_bias16.spice
.include @ROOT@/study/napix_window.spice

* supply, reference and bias
VVDDA vdda 0 {vdd}
XREF vdda irefd iref napix_reference
IREF irefd 0 10u
XBIAS vdda 0 iref 0 vdda vrst ideint ibint ibcmp nbgq ncas napix_bias16
XLOADINT ibint ibint 0 0 sg13_hv_nmos w=2u l=1u
XLOADCMP ibcmp ibcmp 0 0 sg13_hv_nmos w=2u l=1u

* line and de-integration sink at VCM, dump at its clamp level
VHOLD hold 0 {0.6*vdd}
VPLINE hold line 0
VPDEINT hold ideint 0
VDUMP dump 0 1.0

* photocurrent of deselected tiles that reach VRST, off unless a case sets it
IDES vrst 0 0

* storage nodes at VRST less the drop
EDROP pdref 0 vrst 0 1
VDROP pdref pd 0
VPED pedref 0 {-dark_pedestal}

* tiles, one state source each: 1 selects the tile
XT0 vdda 0 vrst t0 rstl0 shl0 pd pd pd pd pd pd pd pd pd pd pd pd pd pd pd pd napix_tile
BRST0 rstl0 0 V = {vdd}*v(st0)
BSH0 shl0 0 V = {vdd}*(1 - v(st0))
BSEL0 sel0 0 V = {vdd}*v(st0)
BSELB0 selb0 0 V = {vdd}*(1 - v(st0))
XW0 vdda 0 t0 line dump sel0 selb0 nbgq ncas napix_window
VST0 st0 0 0
XT1 vdda 0 vrst t1 rstl1 shl1 pd pd pd pd pd pd pd pd pd pd pd pd pd pd pd pd napix_tile
BRST1 rstl1 0 V = {vdd}*v(st1)
BSH1 shl1 0 V = {vdd}*(1 - v(st1))
BSEL1 sel1 0 V = {vdd}*v(st1)
BSELB1 selb1 0 V = {vdd}*(1 - v(st1))
XW1 vdda 0 t1 line dump sel1 selb1 nbgq ncas napix_window
VST1 st1 0 0
XT2 vdda 0 vrst t2 rstl2 shl2 pd pd pd pd pd pd pd pd pd pd pd pd pd pd pd pd napix_tile
BRST2 rstl2 0 V = {vdd}*v(st2)
BSH2 shl2 0 V = {vdd}*(1 - v(st2))
BSEL2 sel2 0 V = {vdd}*v(st2)
BSELB2 selb2 0 V = {vdd}*(1 - v(st2))
XW2 vdda 0 t2 line dump sel2 selb2 nbgq ncas napix_window
VST2 st2 0 0
XT3 vdda 0 vrst t3 rstl3 shl3 pd pd pd pd pd pd pd pd pd pd pd pd pd pd pd pd napix_tile
BRST3 rstl3 0 V = {vdd}*v(st3)
BSH3 shl3 0 V = {vdd}*(1 - v(st3))
BSEL3 sel3 0 V = {vdd}*v(st3)
BSELB3 selb3 0 V = {vdd}*(1 - v(st3))
XW3 vdda 0 t3 line dump sel3 selb3 nbgq ncas napix_window
VST3 st3 0 0
XT4 vdda 0 vrst t4 rstl4 shl4 pd pd pd pd pd pd pd pd pd pd pd pd pd pd pd pd napix_tile
BRST4 rstl4 0 V = {vdd}*v(st4)
BSH4 shl4 0 V = {vdd}*(1 - v(st4))
BSEL4 sel4 0 V = {vdd}*v(st4)
BSELB4 selb4 0 V = {vdd}*(1 - v(st4))
XW4 vdda 0 t4 line dump sel4 selb4 nbgq ncas napix_window
VST4 st4 0 0
XT5 vdda 0 vrst t5 rstl5 shl5 pd pd pd pd pd pd pd pd pd pd pd pd pd pd pd pd napix_tile
BRST5 rstl5 0 V = {vdd}*v(st5)
BSH5 shl5 0 V = {vdd}*(1 - v(st5))
BSEL5 sel5 0 V = {vdd}*v(st5)
BSELB5 selb5 0 V = {vdd}*(1 - v(st5))
XW5 vdda 0 t5 line dump sel5 selb5 nbgq ncas napix_window
VST5 st5 0 0
XT6 vdda 0 vrst t6 rstl6 shl6 pd pd pd pd pd pd pd pd pd pd pd pd pd pd pd pd napix_tile
BRST6 rstl6 0 V = {vdd}*v(st6)
BSH6 shl6 0 V = {vdd}*(1 - v(st6))
BSEL6 sel6 0 V = {vdd}*v(st6)
BSELB6 selb6 0 V = {vdd}*(1 - v(st6))
XW6 vdda 0 t6 line dump sel6 selb6 nbgq ncas napix_window
VST6 st6 0 0
XT7 vdda 0 vrst t7 rstl7 shl7 pd pd pd pd pd pd pd pd pd pd pd pd pd pd pd pd napix_tile
BRST7 rstl7 0 V = {vdd}*v(st7)
BSH7 shl7 0 V = {vdd}*(1 - v(st7))
BSEL7 sel7 0 V = {vdd}*v(st7)
BSELB7 selb7 0 V = {vdd}*(1 - v(st7))
XW7 vdda 0 t7 line dump sel7 selb7 nbgq ncas napix_window
VST7 st7 0 0
XT8 vdda 0 vrst t8 rstl8 shl8 pd pd pd pd pd pd pd pd pd pd pd pd pd pd pd pd napix_tile
BRST8 rstl8 0 V = {vdd}*v(st8)
BSH8 shl8 0 V = {vdd}*(1 - v(st8))
BSEL8 sel8 0 V = {vdd}*v(st8)
BSELB8 selb8 0 V = {vdd}*(1 - v(st8))
XW8 vdda 0 t8 line dump sel8 selb8 nbgq ncas napix_window
VST8 st8 0 0
XT9 vdda 0 vrst t9 rstl9 shl9 pd pd pd pd pd pd pd pd pd pd pd pd pd pd pd pd napix_tile
BRST9 rstl9 0 V = {vdd}*v(st9)
BSH9 shl9 0 V = {vdd}*(1 - v(st9))
BSEL9 sel9 0 V = {vdd}*v(st9)
BSELB9 selb9 0 V = {vdd}*(1 - v(st9))
XW9 vdda 0 t9 line dump sel9 selb9 nbgq ncas napix_window
VST9 st9 0 0
XT10 vdda 0 vrst t10 rstl10 shl10 pd pd pd pd pd pd pd pd pd pd pd pd pd pd pd pd napix_tile
BRST10 rstl10 0 V = {vdd}*v(st10)
BSH10 shl10 0 V = {vdd}*(1 - v(st10))
BSEL10 sel10 0 V = {vdd}*v(st10)
BSELB10 selb10 0 V = {vdd}*(1 - v(st10))
XW10 vdda 0 t10 line dump sel10 selb10 nbgq ncas napix_window
VST10 st10 0 0
XT11 vdda 0 vrst t11 rstl11 shl11 pd pd pd pd pd pd pd pd pd pd pd pd pd pd pd pd napix_tile
BRST11 rstl11 0 V = {vdd}*v(st11)
BSH11 shl11 0 V = {vdd}*(1 - v(st11))
BSEL11 sel11 0 V = {vdd}*v(st11)
BSELB11 selb11 0 V = {vdd}*(1 - v(st11))
XW11 vdda 0 t11 line dump sel11 selb11 nbgq ncas napix_window
VST11 st11 0 0
XT12 vdda 0 vrst t12 rstl12 shl12 pd pd pd pd pd pd pd pd pd pd pd pd pd pd pd pd napix_tile
BRST12 rstl12 0 V = {vdd}*v(st12)
BSH12 shl12 0 V = {vdd}*(1 - v(st12))
BSEL12 sel12 0 V = {vdd}*v(st12)
BSELB12 selb12 0 V = {vdd}*(1 - v(st12))
XW12 vdda 0 t12 line dump sel12 selb12 nbgq ncas napix_window
VST12 st12 0 0
XT13 vdda 0 vrst t13 rstl13 shl13 pd pd pd pd pd pd pd pd pd pd pd pd pd pd pd pd napix_tile
BRST13 rstl13 0 V = {vdd}*v(st13)
BSH13 shl13 0 V = {vdd}*(1 - v(st13))
BSEL13 sel13 0 V = {vdd}*v(st13)
BSELB13 selb13 0 V = {vdd}*(1 - v(st13))
XW13 vdda 0 t13 line dump sel13 selb13 nbgq ncas napix_window
VST13 st13 0 0
XT14 vdda 0 vrst t14 rstl14 shl14 pd pd pd pd pd pd pd pd pd pd pd pd pd pd pd pd napix_tile
BRST14 rstl14 0 V = {vdd}*v(st14)
BSH14 shl14 0 V = {vdd}*(1 - v(st14))
BSEL14 sel14 0 V = {vdd}*v(st14)
BSELB14 selb14 0 V = {vdd}*(1 - v(st14))
XW14 vdda 0 t14 line dump sel14 selb14 nbgq ncas napix_window
VST14 st14 0 0
XT15 vdda 0 vrst t15 rstl15 shl15 pd pd pd pd pd pd pd pd pd pd pd pd pd pd pd pd napix_tile
BRST15 rstl15 0 V = {vdd}*v(st15)
BSH15 shl15 0 V = {vdd}*(1 - v(st15))
BSEL15 sel15 0 V = {vdd}*v(st15)
BSELB15 selb15 0 V = {vdd}*(1 - v(st15))
XW15 vdda 0 t15 line dump sel15 selb15 nbgq ncas napix_window
VST15 st15 0 0

.control
set num_threads=1
* find the LSB from the sink
op
let lsb_na = i(vpdeint)*1e9/64
set lsbv = "$&lsb_na"
let ideint_ua = i(vpdeint)*1e6
let vrst_v = v(vrst)
echo "figure ideint_ua = $&ideint_ua"
echo "figure vrst_v = $&vrst_v"
let ped_v = v(pedref)
set pedv = "$&ped_v"
* no tile selected
let w0_na = -i(vpline)*1e9
echo "figure w0_na = $&w0_na"

* window of 1 tiles
alter vst0 dc = 0
alter vst1 dc = 0
alter vst2 dc = 0
alter vst3 dc = 0
alter vst4 dc = 0
alter vst5 dc = 1
alter vst6 dc = 0
alter vst7 dc = 0
alter vst8 dc = 0
alter vst9 dc = 0
alter vst10 dc = 0
alter vst11 dc = 0
alter vst12 dc = 0
alter vst13 dc = 0
alter vst14 dc = 0
alter vst15 dc = 0
alter vdrop dc = 0.0
op
let w1_na = -i(vpline)*1e9
let w1_lsb = w1_na/$lsbv
echo "figure w1_na = $&w1_na"
echo "figure w1_lsb = $&w1_lsb"
alter vdrop dc = $pedv
op
let w1_ped_na = -i(vpline)*1e9
let w1_ped_lsb = w1_ped_na/$lsbv
echo "figure w1_ped_na = $&w1_ped_na"
echo "figure w1_ped_lsb = $&w1_ped_lsb"
alter vdrop dc = -0.002
op
let w1_up_na = -i(vpline)*1e9
let w1_up_lsb = w1_up_na/$lsbv
echo "figure w1_up_na = $&w1_up_na"
echo "figure w1_up_lsb = $&w1_up_lsb"
alter vdrop dc = 0.0005
op
let w1_down_na = -i(vpline)*1e9
let w1_down_lsb = w1_down_na/$lsbv
echo "figure w1_down_na = $&w1_down_na"
echo "figure w1_down_lsb = $&w1_down_lsb"
* deselected tiles on VRST with their shutters on, 20 nA a pixel
alter vdrop dc = 0
alter ides dc = 4.8e-06
op
let w1_lit_na = -i(vpline)*1e9
let w1_lit_lsb = w1_lit_na/$lsbv
echo "figure w1_lit_na = $&w1_lit_na"
echo "figure w1_lit_lsb = $&w1_lit_lsb"
alter ides dc = 0
* window of 4 tiles
alter vst0 dc = 0
alter vst1 dc = 0
alter vst2 dc = 0
alter vst3 dc = 0
alter vst4 dc = 0
alter vst5 dc = 1
alter vst6 dc = 1
alter vst7 dc = 0
alter vst8 dc = 0
alter vst9 dc = 1
alter vst10 dc = 1
alter vst11 dc = 0
alter vst12 dc = 0
alter vst13 dc = 0
alter vst14 dc = 0
alter vst15 dc = 0
alter vdrop dc = 0.0
op
let w4_na = -i(vpline)*1e9
let w4_lsb = w4_na/$lsbv
echo "figure w4_na = $&w4_na"
echo "figure w4_lsb = $&w4_lsb"
alter vdrop dc = $pedv
op
let w4_ped_na = -i(vpline)*1e9
let w4_ped_lsb = w4_ped_na/$lsbv
echo "figure w4_ped_na = $&w4_ped_na"
echo "figure w4_ped_lsb = $&w4_ped_lsb"
alter vdrop dc = -0.002
op
let w4_up_na = -i(vpline)*1e9
let w4_up_lsb = w4_up_na/$lsbv
echo "figure w4_up_na = $&w4_up_na"
echo "figure w4_up_lsb = $&w4_up_lsb"
alter vdrop dc = 0.0005
op
let w4_down_na = -i(vpline)*1e9
let w4_down_lsb = w4_down_na/$lsbv
echo "figure w4_down_na = $&w4_down_na"
echo "figure w4_down_lsb = $&w4_down_lsb"
* deselected tiles on VRST with their shutters on, 20 nA a pixel
alter vdrop dc = 0
alter ides dc = 3.84e-06
op
let w4_lit_na = -i(vpline)*1e9
let w4_lit_lsb = w4_lit_na/$lsbv
echo "figure w4_lit_na = $&w4_lit_na"
echo "figure w4_lit_lsb = $&w4_lit_lsb"
alter ides dc = 0
* window of 16 tiles
alter vst0 dc = 1
alter vst1 dc = 1
alter vst2 dc = 1
alter vst3 dc = 1
alter vst4 dc = 1
alter vst5 dc = 1
alter vst6 dc = 1
alter vst7 dc = 1
alter vst8 dc = 1
alter vst9 dc = 1
alter vst10 dc = 1
alter vst11 dc = 1
alter vst12 dc = 1
alter vst13 dc = 1
alter vst14 dc = 1
alter vst15 dc = 1
alter vdrop dc = 0.0
op
let w16_na = -i(vpline)*1e9
let w16_lsb = w16_na/$lsbv
echo "figure w16_na = $&w16_na"
echo "figure w16_lsb = $&w16_lsb"
alter vdrop dc = $pedv
op
let w16_ped_na = -i(vpline)*1e9
let w16_ped_lsb = w16_ped_na/$lsbv
echo "figure w16_ped_na = $&w16_ped_na"
echo "figure w16_ped_lsb = $&w16_ped_lsb"
alter vdrop dc = -0.002
op
let w16_up_na = -i(vpline)*1e9
let w16_up_lsb = w16_up_na/$lsbv
echo "figure w16_up_na = $&w16_up_na"
echo "figure w16_up_lsb = $&w16_up_lsb"
alter vdrop dc = 0.0005
op
let w16_down_na = -i(vpline)*1e9
let w16_down_lsb = w16_down_na/$lsbv
echo "figure w16_down_na = $&w16_down_na"
echo "figure w16_down_lsb = $&w16_down_lsb"
rusage time
echo "deck complete"
.endc
.end
