<!-- synthetic test input for tests/test_datasheet.py -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential transimpedance at 1 MHz | at least 64, at most 68 | 66.84 | dBohm | ss_hot | 66.016 | 66.84 | met on the schematic |
| -3 dB bandwidth | at least 10 | 21.905 | MHz | ss_hot | 21.905 | 29.887 | met on the schematic |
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
| largest error of the 6 dB steps | at most 0.5 | 0.06 | dB | ss_hot | 0.04 | 0.06 | met on the schematic |
| -3 dB bandwidth at codes 1 to 3 | at least 10 | 29.887 | MHz | ss_hot code=1 | 29.887 | 178.82 | met on the schematic |
| input impedance at codes 1 to 3 | at most 200 | 55.4 | ohm | ss_hot code=1 | 16.2 | 55.4 | met on the schematic |
| differential loop at codes 1 to 3 | at least 55 | 56.1 | deg | ss_hot code=1 | 56.1 | 64 | met on the schematic |
| common-mode loop at codes 1 to 3 | at least 45 | 56.6 | deg | ss_hot code=2 | 56.6 | 59.9 | met on the schematic |
| third harmonic at full scale | at most -40 | -57.4 | dBc | tt code=3 | -65.2 | -57.4 | met on the schematic |
| RF differential current at LO + 10 MHz to baseband differential output | at least 55.5, at most 61.5 | 57.21 | dBohm | ss_cold | 57.21 | 58.93 | met on the schematic |
| phase of Q against I at the 10 MHz tone | at least 89, at most 91 | 90.31 | deg | ss_cold | 90.05 | 90.31 | met on the schematic |
| share of the LO period that a switch gate spends above vcm + 0.6 V | at least 20, at most 27 | 21.4 | % | ss_cold | 21.4 | 23.6 | met on the schematic |
| estimate of the input-referred noise current at the RF port at 1 MHz | no limit | 3.12 | pA/rtHz | tt | 2.74 | 3.12 | measured on the schematic (stretch) |
| supply current beyond the reference with en low | at most 1 | 0.0137 | uA | tt | 0.0137 | 0.0137 | met on the schematic |
| settling after en rises | at most 1 | 0.277 | us | tt | 0.262 | 0.277 | met on the schematic |
| largest oxide voltage of the switches at power-up | at most 1.98 | 1.66 | V | tt | 1.52 | 1.66 | met on the schematic |
