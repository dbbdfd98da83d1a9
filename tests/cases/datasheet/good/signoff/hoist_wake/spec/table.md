| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| bandpass centre frequency after trim (125 kHz within 8%) | at least 115, at most 135 | 117.5 | kHz | fast vdd=2.7 | 117.5 | 131 | met on the schematic |
| detection threshold referred to the coil through the filter gain, peak | at least 2, at most 6 | 5.75 | mV | fast sample 1 | 3.25 | 5.75 | met on the schematic |
| bias reaching 90% of its final current after power-down release or a slow supply ramp | at most 20 | 9 | us | slow | 0 | 9 | met on the schematic |
| smallest phase margin of any feedback amplifier | at least 45 | 47.5 | deg | slow | 47.5 | 55 | met on the schematic |
