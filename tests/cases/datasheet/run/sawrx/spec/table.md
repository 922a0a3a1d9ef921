| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Propagation delay, worse edge | at most 1.5 | 1.25 | ns | slow temp=105 vref=0.8 | 0.85 | 1.25 | met on the schematic |
| Duty-cycle distortion \| 400 Mb/s | at most 10 | 2.5 | % UI | slow vref=1.25 | 0.5 | 2.5 | met on the schematic |
| Duty-cycle distortion, 800 Mb/s | at most 10 | 12 | % UI | tt | 12 | 12 | missed on the schematic (stretch) |
| Model against transistors, delay | at most 15 |  | % |  |  |  | not measured |
| VREF kick at the receiver pin | at most 5 | 2.4 | mV | tt | 2.4 | 2.4 | met on the schematic |
| DC current into the VREF pin in either mode | at most 1 | 1.65e-07 | uA | slow | 1.5e-07 | 1.65e-07 | met on the schematic |
