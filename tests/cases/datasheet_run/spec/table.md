<!-- synthetic test input for tests/test_datasheet.py -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential transimpedance at 1 MHz | at least 64, at most 68 | 66.84 | dBohm | ss_hot | 66.016 | 66.84 | met on the schematic |
| differential input impedance magnitude at 20 MHz | at most 200 | 81.56 | ohm | ss_hot | 59.316 | 81.56 | met on the schematic |
| input-referred noise current at 1 MHz | at most 12 | 9.0683 | pA/rtHz | ss_hot | 7.8854 | 9.0683 | met on the schematic |
| differential loop | at least 55 | 49.354 | deg | ss_hot | 49.354 | 52.074 | missed |
| common-mode loop | at least 45 | 57.826 | deg | ss_hot | 57.826 | 60.546 | met on the schematic |
| supply power | at most 9 | 7.56 | mW | tt | 7.56 | 7.56 | met on the schematic |
| settling after the supply ramp | at most 5 | 0.055267 | us | ss_hot | 0.035103 | 0.055267 | met on the schematic |
| model against transistors | at most 1 | 0.345 | dB | ss_hot | 0.3 | 0.345 | met on the schematic |
| two-tone product from the model | at most -60 | -57.9 | dBc | ss_hot | -64.2 | -57.9 | missed (stretch) |
| output common mode at both ends of the supply | at most 10 | 4.6 | mV | tt vdd=1.98 | 1.6 | 4.6 | met on the schematic |
| supply rejection, worst of the mismatch run | at least 45 | 68.2 | dB | tt sample 2 | 68.2 | 74.2 | met on the schematic |
