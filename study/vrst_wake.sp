napix 16 by 16 study, VRST wake-up and reset load
* VRST lines after 20 us of power-down: the study's 16-unit branch with 1024 reference units and
* 24 pF, the product bias block with the same load, and the product bias block with today's 256
* units and 6 pF. The first two also run with 1 pF on IREF in place of 47 pF, because the charge of
* a long cable kicks the mirror on at release and hides the branch's own slew. After the lines
* settle, a Reset phase of 30 clocks loads the study's and today's lines with the photocurrent of a
* whole window at 20 nA a pixel, and the error is read after the 10 Isolate clocks.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/tb/reference.spice
.include @ROOT@/study/napix_bias16.spice
.include @ROOT@/study/napix_window.spice
.param trelease=20u tload='trelease+30u' treset=1.5u tisolate=0.5u tfinal='tload+treset+5u'

* ramp the supplies from zero so that no operating point is needed
VVDDA vdda 0 PWL(0 0 1u {vdd})
VVDDD vddd 0 PWL(0 0 1u {vddd})

* release power-down through the macro's shifter
VPDA pdas 0 PWL(0 {vddd} {trelease} {vddd} {trelease+2n} 0)
RPDA pdas pda 1k
XUPPD vdda vddd 0 pda pdh pdl napix_shift_up

* study branch: 16 units, 1024 reference units, 24 pF, 16 tile sinks on the gates
XREFS vdda irefds irefs napix_reference
IREFS irefds 0 PWL(0 0 1u 10u)
CCABLES irefs 0 47p
XBIASS vdda 0 irefs pdh pdl vrsts ideints ibints ibcmps nbgqs ncass napix_bias16
XUNITSS vrsts vrsts vdda vdda sg13_hv_pmos w=0.5u l=2u m=1024
XCVRSTS vrsts 0 cparasitic c=24p
VHOLDS hold 0 {0.6*vdd}
* select every window, so that no dump switch joins the hold source to the dump
XW0 vdda 0 hold hold dump vdda 0 nbgqs ncass napix_window
XW1 vdda 0 hold hold dump vdda 0 nbgqs ncass napix_window
XW2 vdda 0 hold hold dump vdda 0 nbgqs ncass napix_window
XW3 vdda 0 hold hold dump vdda 0 nbgqs ncass napix_window
XW4 vdda 0 hold hold dump vdda 0 nbgqs ncass napix_window
XW5 vdda 0 hold hold dump vdda 0 nbgqs ncass napix_window
XW6 vdda 0 hold hold dump vdda 0 nbgqs ncass napix_window
XW7 vdda 0 hold hold dump vdda 0 nbgqs ncass napix_window
XW8 vdda 0 hold hold dump vdda 0 nbgqs ncass napix_window
XW9 vdda 0 hold hold dump vdda 0 nbgqs ncass napix_window
XW10 vdda 0 hold hold dump vdda 0 nbgqs ncass napix_window
XW11 vdda 0 hold hold dump vdda 0 nbgqs ncass napix_window
XW12 vdda 0 hold hold dump vdda 0 nbgqs ncass napix_window
XW13 vdda 0 hold hold dump vdda 0 nbgqs ncass napix_window
XW14 vdda 0 hold hold dump vdda 0 nbgqs ncass napix_window
XW15 vdda 0 hold hold dump vdda 0 nbgqs ncass napix_window
VDUMP dump 0 1.0
ILOADS vrsts 0 PWL(0 0 {tload} 0 {tload+10n} 5.12u {tload+treset} 5.12u {tload+treset+10n} 0)

* product bias block with the study's load
XREFP vdda irefdp irefp napix_reference
IREFP irefdp 0 PWL(0 0 1u 10u)
CCABLEP irefp 0 47p
XBIASP vdda 0 irefp pdh pdl vrstp holdp ideintp ibintp ibcmpp napix_bias
XUNITSP vrstp vrstp vdda vdda sg13_hv_pmos w=0.5u l=2u m=1024
XCVRSTP vrstp 0 cparasitic c=24p
VHOLDP holdp 0 {0.6*vdd}

* study branch with a short IREF wire
XREFS1 vdda irefds1 irefs1 napix_reference
IREFS1 irefds1 0 PWL(0 0 1u 10u)
CCABLES1 irefs1 0 1p
XBIASS1 vdda 0 irefs1 pdh pdl vrsts1 ideints1 ibints1 ibcmps1 nbgqs1 ncass1 napix_bias16
XUNITSS1 vrsts1 vrsts1 vdda vdda sg13_hv_pmos w=0.5u l=2u m=1024
XCVRSTS1 vrsts1 0 cparasitic c=24p
XWS1_0 vdda 0 hold hold dump vdda 0 nbgqs1 ncass1 napix_window
XWS1_1 vdda 0 hold hold dump vdda 0 nbgqs1 ncass1 napix_window
XWS1_2 vdda 0 hold hold dump vdda 0 nbgqs1 ncass1 napix_window
XWS1_3 vdda 0 hold hold dump vdda 0 nbgqs1 ncass1 napix_window
XWS1_4 vdda 0 hold hold dump vdda 0 nbgqs1 ncass1 napix_window
XWS1_5 vdda 0 hold hold dump vdda 0 nbgqs1 ncass1 napix_window
XWS1_6 vdda 0 hold hold dump vdda 0 nbgqs1 ncass1 napix_window
XWS1_7 vdda 0 hold hold dump vdda 0 nbgqs1 ncass1 napix_window
XWS1_8 vdda 0 hold hold dump vdda 0 nbgqs1 ncass1 napix_window
XWS1_9 vdda 0 hold hold dump vdda 0 nbgqs1 ncass1 napix_window
XWS1_10 vdda 0 hold hold dump vdda 0 nbgqs1 ncass1 napix_window
XWS1_11 vdda 0 hold hold dump vdda 0 nbgqs1 ncass1 napix_window
XWS1_12 vdda 0 hold hold dump vdda 0 nbgqs1 ncass1 napix_window
XWS1_13 vdda 0 hold hold dump vdda 0 nbgqs1 ncass1 napix_window
XWS1_14 vdda 0 hold hold dump vdda 0 nbgqs1 ncass1 napix_window
XWS1_15 vdda 0 hold hold dump vdda 0 nbgqs1 ncass1 napix_window
VIDEINTS1 ideints1 hold 0
XMBINTS1 ibints1 ibints1 0 0 sg13_hv_nmos w=4u l=2u
XMBCMPS1 ibcmps1 ibcmps1 0 0 sg13_hv_nmos w=4u l=2u

* product bias block with the study's load and a short IREF wire
XREFP1 vdda irefdp1 irefp1 napix_reference
IREFP1 irefdp1 0 PWL(0 0 1u 10u)
CCABLEP1 irefp1 0 1p
XBIASP1 vdda 0 irefp1 pdh pdl vrstp1 holdp ideintp1 ibintp1 ibcmpp1 napix_bias
XUNITSP1 vrstp1 vrstp1 vdda vdda sg13_hv_pmos w=0.5u l=2u m=1024
XCVRSTP1 vrstp1 0 cparasitic c=24p
VIDEINTP1 ideintp1 holdp 0
XMBINTP1 ibintp1 ibintp1 0 0 sg13_hv_nmos w=4u l=2u
XMBCMPP1 ibcmpp1 ibcmpp1 0 0 sg13_hv_nmos w=4u l=2u

* product bias block with today's load
XREFT vdda irefdt ireft napix_reference
IREFT irefdt 0 PWL(0 0 1u 10u)
CCABLET ireft 0 47p
XBIAST vdda 0 ireft pdh pdl vrstt holdt ideintt ibintt ibcmpt napix_bias
XUNITST vrstt vrstt vdda vdda sg13_hv_pmos w=0.5u l=2u m=256
XCVRSTT vrstt 0 cparasitic c=6p
VHOLDT holdt 0 {0.6*vdd}
ILOADT vrstt 0 PWL(0 0 {tload} 0 {tload+10n} 1.28u {tload+treset} 1.28u {tload+treset+10n} 0)

* tail currents into diodes, as in the macro
VPBINTS ibints nbints 0
XMBINTS nbints nbints 0 0 sg13_hv_nmos w=4u l=2u
XMBCMPS ibcmps ibcmps 0 0 sg13_hv_nmos w=4u l=2u
XMBINTP ibintp ibintp 0 0 sg13_hv_nmos w=4u l=2u
XMBCMPP ibcmpp ibcmpp 0 0 sg13_hv_nmos w=4u l=2u
XMBINTT ibintt ibintt 0 0 sg13_hv_nmos w=4u l=2u
XMBCMPT ibcmpt ibcmpt 0 0 sg13_hv_nmos w=4u l=2u
VIDEINTS ideints hold 0

.save v(vrsts) v(vrsts1) v(vrstp) v(vrstp1) v(vrstt) i(videints)
.tran 20n {tfinal} 0 20n uic

.control
set num_threads=1
run
let t0 = 20e-6
let tl = 50e-6

* settled levels before the load
meas tran vrst_study_v avg v(vrsts) from=45e-6 to=49e-6
meas tran vrst_study1_v avg v(vrsts1) from=45e-6 to=49e-6
meas tran vrst_product_v avg v(vrstp) from=45e-6 to=49e-6
meas tran vrst_product1_v avg v(vrstp1) from=45e-6 to=49e-6
meas tran vrst_today_v avg v(vrstt) from=45e-6 to=49e-6
meas tran ideint_study_ua avg i(videints) from=45e-6 to=49e-6

* wake-up: last time before the load that each line is more than 1 mV from its settled level
let before = time lt tl
let wake_study_us = (vecmax(time*before*(abs(v(vrsts) - vrst_study_v) gt 1e-3)) - t0)*1e6
let wake_study1_us = (vecmax(time*before*(abs(v(vrsts1) - vrst_study1_v) gt 1e-3)) - t0)*1e6
let wake_product_us = (vecmax(time*before*(abs(v(vrstp) - vrst_product_v) gt 1e-3)) - t0)*1e6
let wake_product1_us = (vecmax(time*before*(abs(v(vrstp1) - vrst_product1_v) gt 1e-3)) - t0)*1e6
let wake_today_us = (vecmax(time*before*(abs(v(vrstt) - vrst_today_v) gt 1e-3)) - t0)*1e6
let released = before*(time gt t0)
let undershoot_study_mv = (vrst_study_v - vecmin(v(vrsts) + 10*(1 - released)))*1e3

* error 12 us after release, at the end of the first Isolate phase
meas tran at12_s find v(vrsts) at=32e-6
meas tran at12_s1 find v(vrsts1) at=32e-6
meas tran at12_p find v(vrstp) at=32e-6
meas tran at12_p1 find v(vrstp1) at=32e-6
let error12_study_mv = (at12_s - vrst_study_v)*1e3
let error12_study1_mv = (at12_s1 - vrst_study1_v)*1e3
let error12_product_mv = (at12_p - vrst_product_v)*1e3
let error12_product1_mv = (at12_p1 - vrst_product1_v)*1e3

* reset load: depth at the end of Reset and error at the end of Isolate
meas tran loaded_s find v(vrsts) at=51.5e-6
meas tran loaded_t find v(vrstt) at=51.5e-6
meas tran isolated_s find v(vrsts) at=52.01e-6
meas tran isolated_t find v(vrstt) at=52.01e-6
let reset_dip_study_mv = (vrst_study_v - loaded_s)*1e3
let reset_dip_today_mv = (vrst_today_v - loaded_t)*1e3
let isolate_error_study_mv = (vrst_study_v - isolated_s)*1e3
let isolate_error_today_mv = (vrst_today_v - isolated_t)*1e3

* print the figures
let ideint_ua = -ideint_study_ua*1e6
echo "figure vrst_study_v = $&vrst_study_v"
echo "figure vrst_today_v = $&vrst_today_v"
echo "figure ideint_ua = $&ideint_ua"
echo "figure wake_study_us = $&wake_study_us"
echo "figure wake_study1_us = $&wake_study1_us"
echo "figure wake_product_us = $&wake_product_us"
echo "figure wake_product1_us = $&wake_product1_us"
echo "figure wake_today_us = $&wake_today_us"
echo "figure undershoot_study_mv = $&undershoot_study_mv"
echo "figure error12_study_mv = $&error12_study_mv"
echo "figure error12_study1_mv = $&error12_study1_mv"
echo "figure error12_product_mv = $&error12_product_mv"
echo "figure error12_product1_mv = $&error12_product1_mv"
echo "figure reset_dip_study_mv = $&reset_dip_study_mv"
echo "figure reset_dip_today_mv = $&reset_dip_today_mv"
echo "figure isolate_error_study_mv = $&isolate_error_study_mv"
echo "figure isolate_error_today_mv = $&isolate_error_today_mv"
rusage totiter
rusage time
echo "deck complete"
.endc
.end
