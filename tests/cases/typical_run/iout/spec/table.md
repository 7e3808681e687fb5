| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| worst output against 10 nA at 27 C, 1.8 V | at most 2 | 0.4217 | % | tt | 0.4217 | 0.4217 | met on the schematic |
| worst output against 10 nA, untrimmed, every corner, supply and temperature | at most 12.5 | 1.8275 | % | tt temp=0 vdd=1.95 | 0.3427 | 1.8275 | met on the schematic |
