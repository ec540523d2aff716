| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output slope of the best-fit line | at least 2.88, at most 3.12 | 3.018 | mV/C | ff_hot | 2.9975 | 3.018 | met on the schematic |
| forcing loop phase margin | at least 55 | 77.92 | deg | ff_hot | 77.92 | 84 | met on the schematic |
| worst error after trim; model | at least -3, at most 3 |  | C |  |  |  | not measured |
| output noise | at most 0.05 | 0.0327 | C rms | tt | 0.0327 | 0.0327 | met on the schematic (stretch) |
| worst error after trim; transistors | at least -3, at most 3 | -1.2 | C | tt sample 2 | -1.2 | 0.8 | met on the schematic |
| rejection of VDDA at VOUT at 10 kHz; transistors | at least 40 | 55 | dB | ff_hot | 55 | 66.2 | met on the schematic |
| rejection of VDDA at VOUT at 10 MHz; transistors | at least 20 | 18.5 | dB | ff_hot | 18.5 | 48.5 | missed on the schematic |
