| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| power gain at 2.44 GHz, 100 ohm differential source and load; extracted core with the external coils | at least 11 | 13.5 | dB | tt | 13.5 | 13.5 | met |
| s11 | at most -8 | -17.5 | dB | tt | -17.5 | -17.5 | met |
