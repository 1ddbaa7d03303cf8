<!-- synthetic test input for tests/test_datasheet.py -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest error of the 6 dB steps with the extracted feedback networks | at most 0.5 | 0.0512 | dB | ss_cold | 0.0305 | 0.0512 | met |
