| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| pole Q | at least 0.657, at most 0.757 | 0.7196 |  | ss_125C_1v62 | 0.7175 | 0.7196 | met on the schematic |
| landed capacitor code against the crossing of \|BP\| = \|LP\| at 1 MHz | at most 0.5 | 0.362 | LSB | tt_27C_1v80 temp=27 vdd=1.8 | 0.000828 | 0.362 | met on the schematic |
| Verilog-A model -3 dB frequency against the transistors, same corner and code | at most 3 |  | % |  |  |  | not measured |
