| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lock time from enable (transistors) | at most 6 | 3.82 | us | slow | 2.05 | 3.82 | met on the schematic |
| Static phase offset from the pump currents (model) | no limit |  | ps |  |  |  | not measured (stretch) |
| Pump current (transistors) | at least 8 | 7.5 | uA | slow | 7.5 | 12 | missed on the schematic |
| Disabled current (transistors) | at most 1000 | 370 | nA | fast | 370 | 370 | met on the schematic |
