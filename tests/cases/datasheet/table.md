| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain from the input to the output | at least 20 | 22.4 | dB | ss_hot | 22.4 | 26.1 | met |
| time from power-on to 90% of the gain | at most 0.7 |  | ns |  |  |  | not measured |
| supply current while powered down | at most 2 | 0.61 | uA | tt | 0.61 | 0.61 | met |
| energy per decision | at most 2.5 | 2.4 | pJ | ss_hot | 2.2 | 2.4 | met |
