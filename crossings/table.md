# Napix corner crossings

Run by `make crossings` on 2026-12-25 (99177ff), with napix_tile, napix_bias, napix_integrator and napix_comparator extracted (capacitance) and the schematic for the rest, one nominal run a bench and corner.
The status of each judged row is signoff's; a row with limit none is only recorded.

| Corner | Process, supplies, temperature, passives |
|---|---|
| slow_cold | ss, VDDA 3.0 V, VDDD 1.08 V, -40 C, wcs passives |
| fast_hot_low | ff, VDDA 3.0 V, VDDD 1.08 V, 105 C, bcs passives |
| slow_bcs | ss, VDDA 3.0 V, VDDD 1.08 V, -40 C, bcs passives |
| fast_wcs | ff, VDDA 3.6 V, VDDD 1.32 V, 105 C, wcs passives |
| fast_cold | ff, VDDA 3.6 V, VDDD 1.32 V, -40 C, bcs passives |
| skew_sf | sf, VDDA 3.6 V, VDDD 1.08 V, -40 C, typical passives |
| skew_fs | fs, VDDA 3.6 V, VDDD 1.08 V, -40 C, typical passives |

| Bench | Corner | Figure | Value | Unit | Limit | Status |
|---|---|---|---|---|---|---|
| focus | fast_hot_low | ratio | 12 |  | at least 6 | met on the schematic |
| focus | fast_hot_low | ratio_stretch | 12 |  | at least 10 | met on the schematic (stretch) |
| focus | fast_hot_low | function_tt | 10 | LSB | at least 1 | met on the schematic |
| focus | fast_hot_low | function | 10 | LSB | at least 1 | met on the schematic |
| focus | fast_hot_low | active_power | 0.27578 | mW | at most 2 | met on the schematic |
| focus | fast_hot_low | exposure_clocks | 55 |  | none | recorded |
| focus | fast_hot_low | focused_drop_v | 0.600237 |  | none | recorded |
| focus | fast_hot_low | code_uniform | 8 |  | none | recorded |
| focus | fast_hot_low | code_focused | 96 |  | none | recorded |
| focus | slow_bcs | ratio | 12.867 |  | at least 6 | met on the schematic |
| focus | slow_bcs | ratio_stretch | 12.867 |  | at least 10 | met on the schematic (stretch) |
| focus | slow_bcs | function_tt | 26 | LSB | at least 1 | met on the schematic |
| focus | slow_bcs | function | 26 | LSB | at least 1 | met on the schematic |
| focus | slow_bcs | active_power | 0.27286 | mW | at most 2 | met on the schematic |
| focus | slow_bcs | exposure_clocks | 55 |  | none | recorded |
| focus | slow_bcs | focused_drop_v | 0.599623 |  | none | recorded |
| focus | slow_bcs | code_uniform | 15 |  | none | recorded |
| focus | slow_bcs | code_focused | 193 |  | none | recorded |
| linearity | fast_hot_low | linearity | 1.1328 | LSB | at most 4 | met on the schematic |
| linearity | fast_hot_low | out_min_v | 0.522671 |  | none | recorded |
| linearity | fast_hot_low | error10_lsb | 1.13278 |  | none | recorded |
| linearity | fast_hot_low | error50_lsb | 0.0786826 |  | none | recorded |
| linearity | fast_hot_low | error90_lsb | 0.321853 |  | none | recorded |
| linearity | fast_hot_low | frame1_ideint | 2.12296e-06 |  | none | recorded |
| linearity | fast_hot_low | frame4_ideint | 2.12296e-06 |  | none | recorded |
| linearity | slow_bcs | linearity | 0.14903 | LSB | at most 4 | met on the schematic |
| linearity | slow_bcs | out_min_v | 0.536651 |  | none | recorded |
| linearity | slow_bcs | error10_lsb | 0.137601 |  | none | recorded |
| linearity | slow_bcs | error50_lsb | -0.0847868 |  | none | recorded |
| linearity | slow_bcs | error90_lsb | 0.149033 |  | none | recorded |
| linearity | slow_bcs | frame1_ideint | 2.11684e-06 |  | none | recorded |
| linearity | slow_bcs | frame4_ideint | 2.11684e-06 |  | none | recorded |
| overrange | fast_hot_low | overrange | 255 |  | at least 255 | met on the schematic |
| overrange | slow_bcs | overrange | 255 |  | at least 255 | met on the schematic |
| pixel | slow_cold | pedestal | -1.513 | mV | at least -3, at most 3 | met on the schematic |
| pixel | slow_cold | current_ua | 1.61919 |  | none | recorded |
| pixel | slow_cold | reset_pedestal_mv | 0.058 |  | none | recorded |
| pixel | slow_cold | freeze_pedestal_mv | -0.914 |  | none | recorded |
| pixel | slow_cold | drop_lit_v | 0.604918 |  | none | recorded |
| pixel | slow_cold | vrst_v | 2.28228 |  | none | recorded |
| pixel | fast_hot_low | pedestal | 0.025 | mV | at least -3, at most 3 | met on the schematic |
| pixel | fast_hot_low | current_ua | 0.78686 |  | none | recorded |
| pixel | fast_hot_low | reset_pedestal_mv | 2.205 |  | none | recorded |
| pixel | fast_hot_low | freeze_pedestal_mv | 0.852 |  | none | recorded |
| pixel | fast_hot_low | drop_lit_v | 0.600994 |  | none | recorded |
| pixel | fast_hot_low | vrst_v | 2.59443 |  | none | recorded |
| pixel | slow_bcs | pedestal | -1.893 | mV | at least -3, at most 3 | met on the schematic |
| pixel | slow_bcs | current_ua | 1.59865 |  | none | recorded |
| pixel | slow_bcs | reset_pedestal_mv | -0.048 |  | none | recorded |
| pixel | slow_bcs | freeze_pedestal_mv | -1.21 |  | none | recorded |
| pixel | slow_bcs | drop_lit_v | 0.600983 |  | none | recorded |
| pixel | slow_bcs | vrst_v | 2.28229 |  | none | recorded |
| pixel | fast_wcs | pedestal | 1.795 | mV | at least -3, at most 3 | met on the schematic |
| pixel | fast_wcs | current_ua | 0.791194 |  | none | recorded |
| pixel | fast_wcs | reset_pedestal_mv | 3.84 |  | none | recorded |
| pixel | fast_wcs | freeze_pedestal_mv | 2.483 |  | none | recorded |
| pixel | fast_wcs | drop_lit_v | 0.604471 |  | none | recorded |
| pixel | fast_wcs | vrst_v | 3.19459 |  | none | recorded |
| pixel | fast_cold | pedestal | -0.604 | mV | at least -3, at most 3 | met on the schematic |
| pixel | fast_cold | current_ua | 1.75323 |  | none | recorded |
| pixel | fast_cold | reset_pedestal_mv | 1.624 |  | none | recorded |
| pixel | fast_cold | freeze_pedestal_mv | -0.292 |  | none | recorded |
| pixel | fast_cold | drop_lit_v | 0.601386 |  | none | recorded |
| pixel | fast_cold | vrst_v | 2.98829 |  | none | recorded |
| pixel | skew_sf | pedestal | -0.543 | mV | at least -3, at most 3 | met on the schematic |
| pixel | skew_sf | current_ua | 1.7224 |  | none | recorded |
| pixel | skew_sf | reset_pedestal_mv | 1.465 |  | none | recorded |
| pixel | skew_sf | freeze_pedestal_mv | -0.392 |  | none | recorded |
| pixel | skew_sf | drop_lit_v | 0.602959 |  | none | recorded |
| pixel | skew_sf | vrst_v | 2.96198 |  | none | recorded |
| pixel | skew_fs | pedestal | -0.806 | mV | at least -3, at most 3 | met on the schematic |
| pixel | skew_fs | current_ua | 1.64404 |  | none | recorded |
| pixel | skew_fs | reset_pedestal_mv | 1.139 |  | none | recorded |
| pixel | skew_fs | freeze_pedestal_mv | -0.423 |  | none | recorded |
| pixel | skew_fs | drop_lit_v | 0.602933 |  | none | recorded |
| pixel | skew_fs | vrst_v | 2.90896 |  | none | recorded |
| integrator | slow_cold | integrator_pm | 94.35 | deg | at least 55 | met |
| integrator | slow_cold | ugf_az_mhz | 6.86071 |  | none | recorded |
| integrator | slow_cold | ugf_int_mhz | 8.18731 |  | none | recorded |
| integrator | slow_cold | offset_mv | 0.157491 |  | none | recorded |
| integrator | slow_cold | loop_gain_db | 76.8321 |  | none | recorded |
| integrator | fast_hot_low | integrator_pm | 76.457 | deg | at least 55 | met |
| integrator | fast_hot_low | ugf_az_mhz | 5.61314 |  | none | recorded |
| integrator | fast_hot_low | ugf_int_mhz | 6.39025 |  | none | recorded |
| integrator | fast_hot_low | offset_mv | 0.214591 |  | none | recorded |
| integrator | fast_hot_low | loop_gain_db | 76.522 |  | none | recorded |
| integrator | slow_bcs | integrator_pm | 84.818 | deg | at least 55 | met |
| integrator | slow_bcs | ugf_az_mhz | 7.58211 |  | none | recorded |
| integrator | slow_bcs | ugf_int_mhz | 8.768 |  | none | recorded |
| integrator | slow_bcs | offset_mv | 0.157491 |  | none | recorded |
| integrator | slow_bcs | loop_gain_db | 78.2843 |  | none | recorded |
| integrator | fast_wcs | integrator_pm | 84.304 | deg | at least 55 | met |
| integrator | fast_wcs | ugf_az_mhz | 4.96498 |  | none | recorded |
| integrator | fast_wcs | ugf_int_mhz | 5.72892 |  | none | recorded |
| integrator | fast_wcs | offset_mv | 0.215217 |  | none | recorded |
| integrator | fast_wcs | loop_gain_db | 75.2761 |  | none | recorded |
| integrator | fast_cold | integrator_pm | 84.714 | deg | at least 55 | met |
| integrator | fast_cold | ugf_az_mhz | 8.3609 |  | none | recorded |
| integrator | fast_cold | ugf_int_mhz | 9.68021 |  | none | recorded |
| integrator | fast_cold | offset_mv | 0.150086 |  | none | recorded |
| integrator | fast_cold | loop_gain_db | 79.2959 |  | none | recorded |
| integrator | skew_sf | integrator_pm | 89.631 | deg | at least 55 | met |
| integrator | skew_sf | ugf_az_mhz | 7.56258 |  | none | recorded |
| integrator | skew_sf | ugf_int_mhz | 8.88925 |  | none | recorded |
| integrator | skew_sf | offset_mv | 0.149529 |  | none | recorded |
| integrator | skew_sf | loop_gain_db | 78.1984 |  | none | recorded |
| integrator | skew_fs | integrator_pm | 89.338 | deg | at least 55 | met |
| integrator | skew_fs | ugf_az_mhz | 7.70585 |  | none | recorded |
| integrator | skew_fs | ugf_int_mhz | 9.06273 |  | none | recorded |
| integrator | skew_fs | offset_mv | 0.156472 |  | none | recorded |
| integrator | skew_fs | loop_gain_db | 78.2896 |  | none | recorded |
| startup | slow_cold | startup | 0.57 | us | at most 10 | met on the schematic |
| startup | fast_hot_low | startup | 0.17 | us | at most 10 | met on the schematic |
| startup | slow_bcs | startup | 0.13 | us | at most 10 | met on the schematic |
| startup | fast_wcs | startup | 0.31 | us | at most 10 | met on the schematic |
| startup | fast_cold | startup | 0.13 | us | at most 10 | met on the schematic |
| startup | skew_sf | startup | 0.31 | us | at most 10 | met on the schematic |
| startup | skew_fs | startup | 0.31 | us | at most 10 | met on the schematic |
| shifter | slow_cold | shifter_vddd_min | 0.96 | V | at most 1.08 | met on the schematic |
| shifter | slow_cold | shifter_delay | 3.1625 | ns | at most 25 | met on the schematic |
| shifter | slow_cold | rise_ns | 2.20597 |  | none | recorded |
| shifter | slow_cold | fall_ns | 3.16255 |  | none | recorded |
| shifter | slow_cold | skew_ns | 0.956586 |  | none | recorded |
| shifter | slow_cold | down_rise_ns | 0.862524 |  | none | recorded |
| shifter | slow_cold | down_fall_ns | 0.251015 |  | none | recorded |
| shifter | fast_hot_low | shifter_vddd_min | 0.72 | V | at most 1.08 | met on the schematic |
| shifter | fast_hot_low | shifter_delay | 2.2278 | ns | at most 25 | met on the schematic |
| shifter | fast_hot_low | rise_ns | 1.81502 |  | none | recorded |
| shifter | fast_hot_low | fall_ns | 2.22783 |  | none | recorded |
| shifter | fast_hot_low | skew_ns | 0.412807 |  | none | recorded |
| shifter | fast_hot_low | down_rise_ns | 0.492492 |  | none | recorded |
| shifter | fast_hot_low | down_fall_ns | 0.235081 |  | none | recorded |
| shifter | slow_bcs | shifter_vddd_min | 0.96 | V | at most 1.08 | met on the schematic |
| shifter | slow_bcs | shifter_delay | 2.9422 | ns | at most 25 | met on the schematic |
| shifter | slow_bcs | rise_ns | 1.98559 |  | none | recorded |
| shifter | slow_bcs | fall_ns | 2.94216 |  | none | recorded |
| shifter | slow_bcs | skew_ns | 0.956575 |  | none | recorded |
| shifter | slow_bcs | down_rise_ns | 0.771987 |  | none | recorded |
| shifter | slow_bcs | down_fall_ns | 0.242209 |  | none | recorded |
| shifter | fast_wcs | shifter_vddd_min | 0.72 | V | at most 1.08 | met on the schematic |
| shifter | fast_wcs | shifter_delay | 1.8834 | ns | at most 25 | met on the schematic |
| shifter | fast_wcs | rise_ns | 1.63295 |  | none | recorded |
| shifter | fast_wcs | fall_ns | 1.88336 |  | none | recorded |
| shifter | fast_wcs | skew_ns | 0.250404 |  | none | recorded |
| shifter | fast_wcs | down_rise_ns | 0.408832 |  | none | recorded |
| shifter | fast_wcs | down_fall_ns | 0.214249 |  | none | recorded |
| shifter | fast_cold | shifter_vddd_min | 0.78 | V | at most 1.08 | met on the schematic |
| shifter | fast_cold | shifter_delay | 1.3302 | ns | at most 25 | met on the schematic |
| shifter | fast_cold | rise_ns | 1.10195 |  | none | recorded |
| shifter | fast_cold | fall_ns | 1.33024 |  | none | recorded |
| shifter | fast_cold | skew_ns | 0.228291 |  | none | recorded |
| shifter | fast_cold | down_rise_ns | 0.318224 |  | none | recorded |
| shifter | fast_cold | down_fall_ns | 0.18046 |  | none | recorded |
| shifter | skew_sf | shifter_vddd_min | 0.9 | V | at most 1.08 | met on the schematic |
| shifter | skew_sf | shifter_delay | 2.1998 | ns | at most 25 | met on the schematic |
| shifter | skew_sf | rise_ns | 1.60217 |  | none | recorded |
| shifter | skew_sf | fall_ns | 2.19978 |  | none | recorded |
| shifter | skew_sf | skew_ns | 0.597604 |  | none | recorded |
| shifter | skew_sf | down_rise_ns | 0.563041 |  | none | recorded |
| shifter | skew_sf | down_fall_ns | 0.177576 |  | none | recorded |
| shifter | skew_fs | shifter_vddd_min | 0.84 | V | at most 1.08 | met on the schematic |
| shifter | skew_fs | shifter_delay | 2.3333 | ns | at most 25 | met on the schematic |
| shifter | skew_fs | rise_ns | 1.57449 |  | none | recorded |
| shifter | skew_fs | fall_ns | 2.3333 |  | none | recorded |
| shifter | skew_fs | skew_ns | 0.758812 |  | none | recorded |
| shifter | skew_fs | down_rise_ns | 0.682912 |  | none | recorded |
| shifter | skew_fs | down_fall_ns | 0.206666 |  | none | recorded |
| comparator | slow_cold | comparator_delay | 47.72 | ns | at most 50 | met on the schematic |
| comparator | slow_cold | ramp_mv | 4.00977 |  | none | recorded |
| comparator | slow_cold | ideint_ua | 2.11686 |  | none | recorded |
| comparator | slow_cold | cint_pf | 26.3963 |  | none | recorded |
| comparator | slow_cold | trip_mv | -0.066 |  | none | recorded |
| comparator | slow_cold | delay_cmpa_ns | 46.38 |  | none | recorded |
| comparator | fast_hot_low | comparator_delay | 47.17 | ns | at most 50 | met on the schematic |
| comparator | fast_hot_low | ramp_mv | 4.91069 |  | none | recorded |
| comparator | fast_hot_low | ideint_ua | 2.12296 |  | none | recorded |
| comparator | fast_hot_low | cint_pf | 21.6157 |  | none | recorded |
| comparator | fast_hot_low | trip_mv | -0.281 |  | none | recorded |
| comparator | fast_hot_low | delay_cmpa_ns | 46.47 |  | none | recorded |
| comparator | slow_bcs | comparator_delay | 44.92 | ns | at most 50 | met on the schematic |
| comparator | slow_bcs | ramp_mv | 4.89916 |  | none | recorded |
| comparator | slow_bcs | ideint_ua | 2.11686 |  | none | recorded |
| comparator | slow_bcs | cint_pf | 21.6043 |  | none | recorded |
| comparator | slow_bcs | trip_mv | -0.094 |  | none | recorded |
| comparator | slow_bcs | delay_cmpa_ns | 43.7 |  | none | recorded |
| comparator | fast_wcs | comparator_delay | 47.49 | ns | at most 50 | met on the schematic |
| comparator | fast_wcs | ramp_mv | 4.01966 |  | none | recorded |
| comparator | fast_wcs | ideint_ua | 2.1232 |  | none | recorded |
| comparator | fast_wcs | cint_pf | 26.4102 |  | none | recorded |
| comparator | fast_wcs | trip_mv | -0.314 |  | none | recorded |
| comparator | fast_wcs | delay_cmpa_ns | 46.93 |  | none | recorded |
| comparator | fast_cold | comparator_delay | 39.03 | ns | at most 50 | met on the schematic |
| comparator | fast_cold | ramp_mv | 4.90243 |  | none | recorded |
| comparator | fast_cold | ideint_ua | 2.11827 |  | none | recorded |
| comparator | fast_cold | cint_pf | 21.6043 |  | none | recorded |
| comparator | fast_cold | trip_mv | -0.299 |  | none | recorded |
| comparator | fast_cold | delay_cmpa_ns | 38.6 |  | none | recorded |
| comparator | skew_sf | comparator_delay | 41.7 | ns | at most 50 | met on the schematic |
| comparator | skew_sf | ramp_mv | 4.41349 |  | none | recorded |
| comparator | skew_sf | ideint_ua | 2.1185 |  | none | recorded |
| comparator | skew_sf | cint_pf | 24.0003 |  | none | recorded |
| comparator | skew_sf | trip_mv | -0.241 |  | none | recorded |
| comparator | skew_sf | delay_cmpa_ns | 40.83 |  | none | recorded |
| comparator | skew_fs | comparator_delay | 42.84 | ns | at most 50 | met on the schematic |
| comparator | skew_fs | ramp_mv | 4.41232 |  | none | recorded |
| comparator | skew_fs | ideint_ua | 2.11794 |  | none | recorded |
| comparator | skew_fs | cint_pf | 24.0003 |  | none | recorded |
| comparator | skew_fs | trip_mv | -0.208 |  | none | recorded |
| comparator | skew_fs | delay_cmpa_ns | 41.71 |  | none | recorded |
| offset | slow_cold | offset_nominal | -0.024847 | LSB | at least -1, at most 1 | met on the schematic |
| offset | slow_cold | start_mv | 0.169 |  | none | recorded |
| offset | slow_cold | threshold_mv | 0.059 |  | none | recorded |
| offset | fast_hot_low | offset_nominal | -0.057148 | LSB | at least -1, at most 1 | met on the schematic |
| offset | fast_hot_low | start_mv | 0.23 |  | none | recorded |
| offset | fast_hot_low | threshold_mv | -0.023 |  | none | recorded |
| offset | slow_bcs | offset_nominal | -0.033205 | LSB | at least -1, at most 1 | met on the schematic |
| offset | slow_bcs | start_mv | 0.171 |  | none | recorded |
| offset | slow_bcs | threshold_mv | 0.024 |  | none | recorded |
| offset | fast_wcs | offset_nominal | -0.070249 | LSB | at least -1, at most 1 | met on the schematic |
| offset | fast_wcs | start_mv | 0.232 |  | none | recorded |
| offset | fast_wcs | threshold_mv | -0.079 |  | none | recorded |
| offset | fast_cold | offset_nominal | -0.08448 | LSB | at least -1, at most 1 | met on the schematic |
| offset | fast_cold | start_mv | 0.167 |  | none | recorded |
| offset | fast_cold | threshold_mv | -0.207 |  | none | recorded |
| offset | skew_sf | offset_nominal | -0.067313 | LSB | at least -1, at most 1 | met on the schematic |
| offset | skew_sf | start_mv | 0.162 |  | none | recorded |
| offset | skew_sf | threshold_mv | -0.136 |  | none | recorded |
| offset | skew_fs | offset_nominal | -0.060988 | LSB | at least -1, at most 1 | met on the schematic |
| offset | skew_fs | start_mv | 0.176 |  | none | recorded |
| offset | skew_fs | threshold_mv | -0.094 |  | none | recorded |
| bias_wake | slow_cold | deint_wake | 0.0097739 | % | at most 0.2 | met on the schematic |
| bias_wake | slow_cold | ideint_ua | 2.11686 |  | none | recorded |
| bias_wake | slow_cold | iref_rest_v | 2.99787 |  | none | recorded |
| bias_wake | fast_hot_low | deint_wake | 0.082532 | % | at most 0.2 | met on the schematic |
| bias_wake | fast_hot_low | ideint_ua | 2.12296 |  | none | recorded |
| bias_wake | fast_hot_low | iref_rest_v | 2.99345 |  | none | recorded |
| bias_wake | slow_bcs | deint_wake | 0.012553 | % | at most 0.2 | met on the schematic |
| bias_wake | slow_bcs | ideint_ua | 2.11686 |  | none | recorded |
| bias_wake | slow_bcs | iref_rest_v | 2.99787 |  | none | recorded |
| bias_wake | fast_wcs | deint_wake | 0.056195 | % | at most 0.2 | met on the schematic |
| bias_wake | fast_wcs | ideint_ua | 2.1232 |  | none | recorded |
| bias_wake | fast_wcs | iref_rest_v | 3.56124 |  | none | recorded |
| bias_wake | fast_cold | deint_wake | 0.0032774 | % | at most 0.2 | met on the schematic |
| bias_wake | fast_cold | ideint_ua | 2.11827 |  | none | recorded |
| bias_wake | fast_cold | iref_rest_v | 3.58123 |  | none | recorded |
| bias_wake | skew_sf | deint_wake | 0.0052101 | % | at most 0.2 | met on the schematic |
| bias_wake | skew_sf | ideint_ua | 2.1185 |  | none | recorded |
| bias_wake | skew_sf | iref_rest_v | 3.58086 |  | none | recorded |
| bias_wake | skew_fs | deint_wake | 0.0031306 | % | at most 0.2 | met on the schematic |
| bias_wake | skew_fs | ideint_ua | 2.11794 |  | none | recorded |
| bias_wake | skew_fs | iref_rest_v | 3.58 |  | none | recorded |
