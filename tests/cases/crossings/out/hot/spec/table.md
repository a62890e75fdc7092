| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| schematic: output current at zero input | at most 100 | 131.2 | nA | hot | 131.2 | 131.2 | missed on the schematic |
| schematic: current into vctrl with en low at 125 C | at most 50 | 3.1 | nA | hot temp=125 | 3.1 | 3.1 | met on the schematic |
| schematic: current sourced into vctrl at 1/2 of the supply | at least 12, at most 28 |  |  |  |  |  | not measured |
| schematic: idle supply power | at most 0.01 |  |  |  |  |  | not measured |
