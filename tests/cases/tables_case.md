| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at 24.125 GHz | at least 18 | 24.409 | dB | typ | 24.409 | 24.409 | met |
| Supply power | at most 40 | 34.982 | mW | typ | 34.982 | 34.982 | met |
| Branch balance | at most 1 | 0.72 | dB | typ | 0.72 | 0.72 | met |
| A row of no bench | at most 1 | 0.5 |  | typ | 0.5 | 0.5 | met |
