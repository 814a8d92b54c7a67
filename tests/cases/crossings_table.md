| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest VDDD, in 0.06 V steps from 1.08 V, at which napix_shift_up still toggles into 0.5 pF | at most 1.08 | 0.9 | V | skew_sf | 0.9 | 0.9 | met on the schematic |
| Slower edge of napix_shift_up into 0.5 pF, within half a clock | at most 25 | 31.5 | ns | skew_sf | 31.5 | 31.5 | missed on the schematic |
