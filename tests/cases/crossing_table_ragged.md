| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| supply power with the sourced output, without the sinks' current | at most 250 | 175 | nW | ss_0c_1v95 | 175 | met on the schematic |
