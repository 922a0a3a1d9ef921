| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input-pair gm spread, extracted pair | at most 5 | 0.97 | % | tt temp=-40 | 0.46 | 0.97 | met |
