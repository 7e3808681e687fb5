| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| time to 90% of the final current of every output after a 10 us supply ramp | at most 2 | 1.2408 | ms | tt | 1.2408 | 1.2408 | met on the schematic |
| settling after the end of a 1 us, 1 ms, 10 ms and 50 ms supply ramp | at most 2 | 1.2424 | ms | tt ramp=1u | 0 | 1.2424 | met on the schematic |
| highest value of any output during start-up against its final value, after a 10 us and a 1 ms supply ramp | at most 3 | 37.968 |  | tt ramp=10u | 34.337 | 37.968 | missed on the schematic |
