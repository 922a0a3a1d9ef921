| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Reference current after start-up, extracted bias | at least 1 | 39.4 | uA | tt ramp=1e-05 | 39.4 | 39.5 | met |
