| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| A row that no configuration has | at most 1 | 0.5 | V | skew_sf | 0.5 | 0.5 | met on the schematic |
