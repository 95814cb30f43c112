| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| f0 at the lowest f0 code, every corner | at most 4 | 0.56217 | kHz | slow_cold | 0.5291 | 0.56217 | met on the schematic |
| f0 at the highest f0 code, every corner | at least 16 | 29.412 | kHz | slow_cold | 29.412 | 30.091 | met on the schematic |
| Q set to 2, every fixed-seed mismatch sample | at least 1.8, at most 2.2 | 1.8642 |  | typical sample 2 | 1.8642 | 2.1063 | met on the schematic |
| LP THD, 150 mVpp at 1 kHz \| extracted | at most 2 | 0.02548 | % | fast_hot | 0.01208 | 0.02548 | met |
| LP output noise from 10 Hz to 20 kHz | at most 300 | 269.7 | uVrms | fast_hot | 176.8 | 269.7 | met on the schematic |
| supply power with f0 at 10 kHz | at most 100 | 52.489 | uW | typical | 52.489 | 52.489 | met on the schematic |
| f0 at the nominal f0 code | at least 9.5, at most 10.5 | 9.951 | kHz | typical | 9.951 | 9.951 | met on the schematic |
| worst f0 difference between the Verilog-A biquad and the transistors | at most 5 |  | % |  |  |  | not measured |
