| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| schematic: output current at zero input | at most 100 | 21.739 | nA | cold | 21.739 | 21.739 | met on the schematic |
| schematic: current into vctrl with en low at 125 C | at most 50 | 2.5986 | nA | cold temp=125 | 2.5986 | 2.5986 | met on the schematic |
| schematic: current sourced into vctrl at 1/2 of the supply | at least 12, at most 28 | 16.419 | uA | cold | 16.419 | 16.419 | met on the schematic |
| schematic: idle supply power | at most 0.01 | 0.025514 | mW | cold | 0.025514 | 0.025514 | missed on the schematic |
