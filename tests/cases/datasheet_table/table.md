| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain | at least 60 | 61.5 | dB | slow_hot | 61.5 | 64.4 | met |
| Model error | at most 15 | 4.2 | % | typ | 1.1 | 4.2 | met |
