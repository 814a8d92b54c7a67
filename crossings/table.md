# Napix corner crossings

Run by `make crossings` on 2026-12-24, schematic view, one nominal run a bench and corner.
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
| pixel | slow_cold | pedestal | -0.10142 | mV | at least -3, at most 3 | met on the schematic |
| pixel | slow_cold | current_ua | 1.34102 |  | none | recorded |
| pixel | slow_cold | reset_pedestal_mv | 0.298171 |  | none | recorded |
| pixel | slow_cold | freeze_pedestal_mv | -0.656657 |  | none | recorded |
| pixel | slow_cold | drop_lit_v | 0.553987 |  | none | recorded |
| pixel | slow_cold | vrst_v | 2.28229 |  | none | recorded |
| pixel | fast_hot_low | pedestal | 0.98355 | mV | at least -3, at most 3 | met on the schematic |
| pixel | fast_hot_low | current_ua | 0.89561 |  | none | recorded |
| pixel | fast_hot_low | reset_pedestal_mv | 2.08494 |  | none | recorded |
| pixel | fast_hot_low | freeze_pedestal_mv | -0.0463704 |  | none | recorded |
| pixel | fast_hot_low | drop_lit_v | 0.635597 |  | none | recorded |
| pixel | fast_hot_low | vrst_v | 2.59427 |  | none | recorded |
| pixel | slow_bcs | pedestal | -0.5131 | mV | at least -3, at most 3 | met on the schematic |
| pixel | slow_bcs | current_ua | 1.80659 |  | none | recorded |
| pixel | slow_bcs | reset_pedestal_mv | 0.0218486 |  | none | recorded |
| pixel | slow_bcs | freeze_pedestal_mv | -1.23787 |  | none | recorded |
| pixel | slow_bcs | drop_lit_v | 0.637094 |  | none | recorded |
| pixel | slow_bcs | vrst_v | 2.28229 |  | none | recorded |
| pixel | fast_wcs | pedestal | 2.6124 | mV | at least -3, at most 3 | met on the schematic |
| pixel | fast_wcs | current_ua | 0.641354 |  | none | recorded |
| pixel | fast_wcs | reset_pedestal_mv | 3.72061 |  | none | recorded |
| pixel | fast_wcs | freeze_pedestal_mv | 1.66539 |  | none | recorded |
| pixel | fast_wcs | drop_lit_v | 0.551801 |  | none | recorded |
| pixel | fast_wcs | vrst_v | 3.19436 |  | none | recorded |
| pixel | fast_cold | pedestal | 1.2734 | mV | at least -3, at most 3 | met on the schematic |
| pixel | fast_cold | current_ua | 1.95819 |  | none | recorded |
| pixel | fast_cold | reset_pedestal_mv | 2.46333 |  | none | recorded |
| pixel | fast_cold | freeze_pedestal_mv | -0.222969 |  | none | recorded |
| pixel | fast_cold | drop_lit_v | 0.634267 |  | none | recorded |
| pixel | fast_cold | vrst_v | 2.98829 |  | none | recorded |
| pixel | skew_sf | pedestal | 1.3299 | mV | at least -3, at most 3 | met on the schematic |
| pixel | skew_sf | current_ua | 1.64262 |  | none | recorded |
| pixel | skew_sf | reset_pedestal_mv | 2.25297 |  | none | recorded |
| pixel | skew_sf | freeze_pedestal_mv | 0.101777 |  | none | recorded |
| pixel | skew_sf | drop_lit_v | 0.590621 |  | none | recorded |
| pixel | skew_sf | vrst_v | 2.96201 |  | none | recorded |
| pixel | skew_fs | pedestal | 1.0618 | mV | at least -3, at most 3 | met on the schematic |
| pixel | skew_fs | current_ua | 1.57413 |  | none | recorded |
| pixel | skew_fs | reset_pedestal_mv | 1.89601 |  | none | recorded |
| pixel | skew_fs | freeze_pedestal_mv | -0.0551176 |  | none | recorded |
| pixel | skew_fs | drop_lit_v | 0.591685 |  | none | recorded |
| pixel | skew_fs | vrst_v | 2.90897 |  | none | recorded |
| integrator | slow_cold | integrator_pm | 96.398 | deg | at least 55 | met on the schematic |
| integrator | slow_cold | ugf_az_mhz | 8.01892 |  | none | recorded |
| integrator | slow_cold | ugf_int_mhz | 8.05761 |  | none | recorded |
| integrator | slow_cold | offset_mv | 0.167004 |  | none | recorded |
| integrator | slow_cold | loop_gain_db | 76.79 |  | none | recorded |
| integrator | fast_hot_low | integrator_pm | 78.587 | deg | at least 55 | met on the schematic |
| integrator | fast_hot_low | ugf_az_mhz | 6.331 |  | none | recorded |
| integrator | fast_hot_low | ugf_int_mhz | 6.34659 |  | none | recorded |
| integrator | fast_hot_low | offset_mv | 0.227896 |  | none | recorded |
| integrator | fast_hot_low | loop_gain_db | 76.5028 |  | none | recorded |
| integrator | slow_bcs | integrator_pm | 86.936 | deg | at least 55 | met on the schematic |
| integrator | slow_bcs | ugf_az_mhz | 8.64007 |  | none | recorded |
| integrator | slow_bcs | ugf_int_mhz | 8.67136 |  | none | recorded |
| integrator | slow_bcs | offset_mv | 0.167004 |  | none | recorded |
| integrator | slow_bcs | loop_gain_db | 78.2229 |  | none | recorded |
| integrator | fast_wcs | integrator_pm | 86.871 | deg | at least 55 | met on the schematic |
| integrator | fast_wcs | ugf_az_mhz | 5.66541 |  | none | recorded |
| integrator | fast_wcs | ugf_int_mhz | 5.67417 |  | none | recorded |
| integrator | fast_wcs | offset_mv | 0.228753 |  | none | recorded |
| integrator | fast_wcs | loop_gain_db | 75.2803 |  | none | recorded |
| integrator | fast_cold | integrator_pm | 87.287 | deg | at least 55 | met on the schematic |
| integrator | fast_cold | ugf_az_mhz | 9.5537 |  | none | recorded |
| integrator | fast_cold | ugf_int_mhz | 9.55913 |  | none | recorded |
| integrator | fast_cold | offset_mv | 0.162481 |  | none | recorded |
| integrator | fast_cold | loop_gain_db | 79.2322 |  | none | recorded |
| integrator | skew_sf | integrator_pm | 92.377 | deg | at least 55 | met on the schematic |
| integrator | skew_sf | ugf_az_mhz | 8.73309 |  | none | recorded |
| integrator | skew_sf | ugf_int_mhz | 8.76098 |  | none | recorded |
| integrator | skew_sf | offset_mv | 0.161157 |  | none | recorded |
| integrator | skew_sf | loop_gain_db | 78.1558 |  | none | recorded |
| integrator | skew_fs | integrator_pm | 91.618 | deg | at least 55 | met on the schematic |
| integrator | skew_fs | ugf_az_mhz | 8.91229 |  | none | recorded |
| integrator | skew_fs | ugf_int_mhz | 8.93949 |  | none | recorded |
| integrator | skew_fs | offset_mv | 0.166794 |  | none | recorded |
| integrator | skew_fs | loop_gain_db | 78.2473 |  | none | recorded |
| startup | slow_cold | startup | 0.56171 | us | at most 10 | met on the schematic |
| startup | fast_hot_low | startup | 0.17739 | us | at most 10 | met on the schematic |
| startup | slow_bcs | startup | 0.14305 | us | at most 10 | met on the schematic |
| startup | fast_wcs | startup | 0.30107 | us | at most 10 | met on the schematic |
| startup | fast_cold | startup | 0.12971 | us | at most 10 | met on the schematic |
| startup | skew_sf | startup | 0.32445 | us | at most 10 | met on the schematic |
| startup | skew_fs | startup | 0.32777 | us | at most 10 | met on the schematic |
| shifter | slow_cold | shifter_vddd_min | 0.96 | V | at most 1.08 | met on the schematic |
| shifter | slow_cold | shifter_delay | 3.1619 | ns | at most 25 | met on the schematic |
| shifter | slow_cold | rise_ns | 2.2056 |  | none | recorded |
| shifter | slow_cold | fall_ns | 3.16193 |  | none | recorded |
| shifter | slow_cold | skew_ns | 0.956336 |  | none | recorded |
| shifter | slow_cold | down_rise_ns | 0.863494 |  | none | recorded |
| shifter | slow_cold | down_fall_ns | 0.250891 |  | none | recorded |
| shifter | fast_hot_low | shifter_vddd_min | 0.72 | V | at most 1.08 | met on the schematic |
| shifter | fast_hot_low | shifter_delay | 2.2277 | ns | at most 25 | met on the schematic |
| shifter | fast_hot_low | rise_ns | 1.81482 |  | none | recorded |
| shifter | fast_hot_low | fall_ns | 2.22775 |  | none | recorded |
| shifter | fast_hot_low | skew_ns | 0.412926 |  | none | recorded |
| shifter | fast_hot_low | down_rise_ns | 0.492495 |  | none | recorded |
| shifter | fast_hot_low | down_fall_ns | 0.235016 |  | none | recorded |
| shifter | slow_bcs | shifter_vddd_min | 0.96 | V | at most 1.08 | met on the schematic |
| shifter | slow_bcs | shifter_delay | 2.9415 | ns | at most 25 | met on the schematic |
| shifter | slow_bcs | rise_ns | 1.98521 |  | none | recorded |
| shifter | slow_bcs | fall_ns | 2.94154 |  | none | recorded |
| shifter | slow_bcs | skew_ns | 0.956332 |  | none | recorded |
| shifter | slow_bcs | down_rise_ns | 0.773007 |  | none | recorded |
| shifter | slow_bcs | down_fall_ns | 0.242249 |  | none | recorded |
| shifter | fast_wcs | shifter_vddd_min | 0.72 | V | at most 1.08 | met on the schematic |
| shifter | fast_wcs | shifter_delay | 1.8829 | ns | at most 25 | met on the schematic |
| shifter | fast_wcs | rise_ns | 1.63258 |  | none | recorded |
| shifter | fast_wcs | fall_ns | 1.88288 |  | none | recorded |
| shifter | fast_wcs | skew_ns | 0.250305 |  | none | recorded |
| shifter | fast_wcs | down_rise_ns | 0.408803 |  | none | recorded |
| shifter | fast_wcs | down_fall_ns | 0.213495 |  | none | recorded |
| shifter | fast_cold | shifter_vddd_min | 0.78 | V | at most 1.08 | met on the schematic |
| shifter | fast_cold | shifter_delay | 1.329 | ns | at most 25 | met on the schematic |
| shifter | fast_cold | rise_ns | 1.10097 |  | none | recorded |
| shifter | fast_cold | fall_ns | 1.32895 |  | none | recorded |
| shifter | fast_cold | skew_ns | 0.227973 |  | none | recorded |
| shifter | fast_cold | down_rise_ns | 0.318384 |  | none | recorded |
| shifter | fast_cold | down_fall_ns | 0.181123 |  | none | recorded |
| shifter | skew_sf | shifter_vddd_min | 0.9 | V | at most 1.08 | met on the schematic |
| shifter | skew_sf | shifter_delay | 2.1991 | ns | at most 25 | met on the schematic |
| shifter | skew_sf | rise_ns | 1.60145 |  | none | recorded |
| shifter | skew_sf | fall_ns | 2.19913 |  | none | recorded |
| shifter | skew_sf | skew_ns | 0.597677 |  | none | recorded |
| shifter | skew_sf | down_rise_ns | 0.563986 |  | none | recorded |
| shifter | skew_sf | down_fall_ns | 0.177308 |  | none | recorded |
| shifter | skew_fs | shifter_vddd_min | 0.84 | V | at most 1.08 | met on the schematic |
| shifter | skew_fs | shifter_delay | 2.3327 | ns | at most 25 | met on the schematic |
| shifter | skew_fs | rise_ns | 1.57361 |  | none | recorded |
| shifter | skew_fs | fall_ns | 2.33268 |  | none | recorded |
| shifter | skew_fs | skew_ns | 0.759074 |  | none | recorded |
| shifter | skew_fs | down_rise_ns | 0.681889 |  | none | recorded |
| shifter | skew_fs | down_fall_ns | 0.206463 |  | none | recorded |
