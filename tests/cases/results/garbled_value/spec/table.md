| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lock bench: 1 when the centred code of every ratio locks at the nominal clock | at least 1 | 1 | locked | typical temp=-40.0 vdd=1.71 | 1 | 1 | met on the schematic |
| divider bench: fewest codes | at least 1.5 | 2.6269 | codes | slow | 2.6269 | 4.3020 | met on the schematic |
