| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| loop gain | at least 3 | 4.4 |  | ss_cold | 4.4 | 5.0 | met |
| loop gain in every sample | at least 3 | 4.2 |  | ss_cold sample 2 | 4.2 | 5.1 | met |
| phase noise | at most -115 |  | dBc/Hz |  |  |  | not measured (stretch) |
| edges after enable | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met |
