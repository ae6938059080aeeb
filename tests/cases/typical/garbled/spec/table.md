| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| settled VOUT minus 0.9 V at each load | at least -30, at most 30 | -1.709 | mV | tt | -1.709 | 0.95 | met on the schematic |
| 0.2 to 2 mA load step | at most 180 | 130.5 | mV | tt | 130.5 | 130.5 | met on the schematic |
| 0.2 to 2 mA load step | at most 120 | 130.5 | mV | tt | 130.5 | 130.5 | missed on the schematic (stretch) |
| changes of the array code | at least 1 | 0 | changes | tt | 0 | 0 | missed on the schematic |
| 0.2 to 2 mA load step, worst of four clock phases | at most 40 | 46.6 | mV | tt | 46.6 | missed |
