# Napix corner crossings

Run by `make crossings` on 2026-12-25 (25f7f3b), with the tile, the bias block and the integrator extracted and the schematic for the rest, one nominal run a bench and corner.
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
| focus | fast_hot_low | active_power | 0.28248 | mW | at most 2 | met on the schematic |
| focus | fast_hot_low | exposure_clocks | 55 |  | none | recorded |
| focus | fast_hot_low | focused_drop_v | 0.600283 |  | none | recorded |
| focus | fast_hot_low | code_uniform | 8 |  | none | recorded |
| focus | fast_hot_low | code_focused | 96 |  | none | recorded |
| focus | slow_bcs | ratio | 12.8 |  | at least 6 | met on the schematic |
| focus | slow_bcs | ratio_stretch | 12.8 |  | at least 10 | met on the schematic (stretch) |
| focus | slow_bcs | function_tt | 26 | LSB | at least 1 | met on the schematic |
| focus | slow_bcs | function | 26 | LSB | at least 1 | met on the schematic |
| focus | slow_bcs | active_power | 0.27276 | mW | at most 2 | met on the schematic |
| focus | slow_bcs | exposure_clocks | 55 |  | none | recorded |
| focus | slow_bcs | focused_drop_v | 0.599643 |  | none | recorded |
| focus | slow_bcs | code_uniform | 15 |  | none | recorded |
| focus | slow_bcs | code_focused | 192 |  | none | recorded |
| linearity | fast_hot_low | linearity | 0.59809 | LSB | at most 4 | met on the schematic |
| linearity | fast_hot_low | out_min_v | 0.437521 |  | none | recorded |
| linearity | fast_hot_low | error10_lsb | 0.140258 |  | none | recorded |
| linearity | fast_hot_low | error50_lsb | 0.124203 |  | none | recorded |
| linearity | fast_hot_low | error90_lsb | -0.598087 |  | none | recorded |
| linearity | fast_hot_low | frame1_ideint | 2.12297e-06 |  | none | recorded |
| linearity | fast_hot_low | frame4_ideint | 2.12297e-06 |  | none | recorded |
| linearity | slow_bcs | linearity | 0.16589 | LSB | at most 4 | met on the schematic |
| linearity | slow_bcs | out_min_v | 0.432623 |  | none | recorded |
| linearity | slow_bcs | error10_lsb | 0.155588 |  | none | recorded |
| linearity | slow_bcs | error50_lsb | -0.0439811 |  | none | recorded |
| linearity | slow_bcs | error90_lsb | -0.16589 |  | none | recorded |
| linearity | slow_bcs | frame1_ideint | 2.11682e-06 |  | none | recorded |
| linearity | slow_bcs | frame4_ideint | 2.11682e-06 |  | none | recorded |
| overrange | fast_hot_low | overrange | 255 |  | at least 255 | met on the schematic |
| overrange | slow_bcs | overrange | 255 |  | at least 255 | met on the schematic |
| pixel | slow_cold | pedestal | -1.53 | mV | at least -3, at most 3 | met on the schematic |
| pixel | slow_cold | current_ua | 1.61942 |  | none | recorded |
| pixel | slow_cold | reset_pedestal_mv | 0.036 |  | none | recorded |
| pixel | slow_cold | freeze_pedestal_mv | -0.913 |  | none | recorded |
| pixel | slow_cold | drop_lit_v | 0.604935 |  | none | recorded |
| pixel | slow_cold | vrst_v | 2.28228 |  | none | recorded |
| pixel | fast_hot_low | pedestal | -0.02 | mV | at least -3, at most 3 | met on the schematic |
| pixel | fast_hot_low | current_ua | 0.787181 |  | none | recorded |
| pixel | fast_hot_low | reset_pedestal_mv | 2.151 |  | none | recorded |
| pixel | fast_hot_low | freeze_pedestal_mv | 0.852 |  | none | recorded |
| pixel | fast_hot_low | drop_lit_v | 0.601038 |  | none | recorded |
| pixel | fast_hot_low | vrst_v | 2.59443 |  | none | recorded |
| pixel | slow_bcs | pedestal | -1.914 | mV | at least -3, at most 3 | met on the schematic |
| pixel | slow_bcs | current_ua | 1.59893 |  | none | recorded |
| pixel | slow_bcs | reset_pedestal_mv | -0.074 |  | none | recorded |
| pixel | slow_bcs | freeze_pedestal_mv | -1.21 |  | none | recorded |
| pixel | slow_bcs | drop_lit_v | 0.601004 |  | none | recorded |
| pixel | slow_bcs | vrst_v | 2.28229 |  | none | recorded |
| pixel | fast_wcs | pedestal | 1.748 | mV | at least -3, at most 3 | met on the schematic |
| pixel | fast_wcs | current_ua | 0.791536 |  | none | recorded |
| pixel | fast_wcs | reset_pedestal_mv | 3.785 |  | none | recorded |
| pixel | fast_wcs | freeze_pedestal_mv | 2.482 |  | none | recorded |
| pixel | fast_wcs | drop_lit_v | 0.604518 |  | none | recorded |
| pixel | fast_wcs | vrst_v | 3.19459 |  | none | recorded |
| pixel | fast_cold | pedestal | -0.65 | mV | at least -3, at most 3 | met on the schematic |
| pixel | fast_cold | current_ua | 1.75384 |  | none | recorded |
| pixel | fast_cold | reset_pedestal_mv | 1.568 |  | none | recorded |
| pixel | fast_cold | freeze_pedestal_mv | -0.292 |  | none | recorded |
| pixel | fast_cold | drop_lit_v | 0.601431 |  | none | recorded |
| pixel | fast_cold | vrst_v | 2.98829 |  | none | recorded |
| pixel | skew_sf | pedestal | -0.582 | mV | at least -3, at most 3 | met on the schematic |
| pixel | skew_sf | current_ua | 1.72292 |  | none | recorded |
| pixel | skew_sf | reset_pedestal_mv | 1.418 |  | none | recorded |
| pixel | skew_sf | freeze_pedestal_mv | -0.391 |  | none | recorded |
| pixel | skew_sf | drop_lit_v | 0.602998 |  | none | recorded |
| pixel | skew_sf | vrst_v | 2.96198 |  | none | recorded |
| pixel | skew_fs | pedestal | -0.841 | mV | at least -3, at most 3 | met on the schematic |
| pixel | skew_fs | current_ua | 1.64449 |  | none | recorded |
| pixel | skew_fs | reset_pedestal_mv | 1.097 |  | none | recorded |
| pixel | skew_fs | freeze_pedestal_mv | -0.423 |  | none | recorded |
| pixel | skew_fs | drop_lit_v | 0.602967 |  | none | recorded |
| pixel | skew_fs | vrst_v | 2.90896 |  | none | recorded |
| integrator | slow_cold | integrator_pm | 94.484 | deg | at least 55 | met on the schematic |
| integrator | slow_cold | ugf_az_mhz | 6.8592 |  | none | recorded |
| integrator | slow_cold | ugf_int_mhz | 8.2055 |  | none | recorded |
| integrator | slow_cold | offset_mv | 0.157491 |  | none | recorded |
| integrator | slow_cold | loop_gain_db | 76.8322 |  | none | recorded |
| integrator | fast_hot_low | integrator_pm | 76.612 | deg | at least 55 | met on the schematic |
| integrator | fast_hot_low | ugf_az_mhz | 5.61381 |  | none | recorded |
| integrator | fast_hot_low | ugf_int_mhz | 6.40025 |  | none | recorded |
| integrator | fast_hot_low | offset_mv | 0.214591 |  | none | recorded |
| integrator | fast_hot_low | loop_gain_db | 76.5221 |  | none | recorded |
| integrator | slow_bcs | integrator_pm | 84.962 | deg | at least 55 | met on the schematic |
| integrator | slow_bcs | ugf_az_mhz | 7.58073 |  | none | recorded |
| integrator | slow_bcs | ugf_int_mhz | 8.78506 |  | none | recorded |
| integrator | slow_bcs | offset_mv | 0.157491 |  | none | recorded |
| integrator | slow_bcs | loop_gain_db | 78.2844 |  | none | recorded |
| integrator | fast_wcs | integrator_pm | 84.452 | deg | at least 55 | met on the schematic |
| integrator | fast_wcs | ugf_az_mhz | 4.9656 |  | none | recorded |
| integrator | fast_wcs | ugf_int_mhz | 5.73759 |  | none | recorded |
| integrator | fast_wcs | offset_mv | 0.215217 |  | none | recorded |
| integrator | fast_wcs | loop_gain_db | 75.2762 |  | none | recorded |
| integrator | fast_cold | integrator_pm | 84.909 | deg | at least 55 | met on the schematic |
| integrator | fast_cold | ugf_az_mhz | 8.36281 |  | none | recorded |
| integrator | fast_cold | ugf_int_mhz | 9.70102 |  | none | recorded |
| integrator | fast_cold | offset_mv | 0.150086 |  | none | recorded |
| integrator | fast_cold | loop_gain_db | 79.296 |  | none | recorded |
| integrator | skew_sf | integrator_pm | 89.806 | deg | at least 55 | met on the schematic |
| integrator | skew_sf | ugf_az_mhz | 7.5642 |  | none | recorded |
| integrator | skew_sf | ugf_int_mhz | 8.90834 |  | none | recorded |
| integrator | skew_sf | offset_mv | 0.149529 |  | none | recorded |
| integrator | skew_sf | loop_gain_db | 78.1985 |  | none | recorded |
| integrator | skew_fs | integrator_pm | 89.507 | deg | at least 55 | met on the schematic |
| integrator | skew_fs | ugf_az_mhz | 7.70779 |  | none | recorded |
| integrator | skew_fs | ugf_int_mhz | 9.08297 |  | none | recorded |
| integrator | skew_fs | offset_mv | 0.156472 |  | none | recorded |
| integrator | skew_fs | loop_gain_db | 78.2897 |  | none | recorded |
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
