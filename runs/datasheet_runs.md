<!-- written by runs/datasheet_runs.py; rerun it to renew this record -->
# Recorded runs for the datasheet

Made by `python3 runs/datasheet_runs.py --corners tt slow`, which runs `signoff sim runs/datasheet.toml f0_drift --corner CORNER` for each corner and `signoff sim runs/datasheet.toml pattern_trace --corner tt`, one thread each, on the netlists of commit 05728da. The filter core is simulated as extracted and the other blocks as schematics.

## f0 after trim over temperature and supply

runs/f0_drift.py searches the trim code on the whole receiver at 27 C and 3.3 V, as the bandpass bench does, and then measures the band-pass response of the filter with its bias at each temperature and supply with that code held. The MOS, rppd and cmim corners are those of the corner named, and only temperature and supply change. Where the supply sweep of the bandpass bench gives no operating point, the nodes of the ac analysis come from the end of an 80 us power-up transient, as in the bandpass bench.

| process | code | temperature (C) | VDD (V) | f0 (kHz) | Q | operating point from |
|---|---|---|---|---|---|---|
| tt | 7 | -40 | 2.7 | 124.334 | 5.913 | supply sweep |
| tt | 7 | 0 | 2.7 | 123.996 | 5.804 | supply sweep |
| tt | 7 | 27 | 2.7 | 123.644 | 5.775 | supply sweep |
| tt | 7 | 85 | 2.7 | 122.601 | 5.779 | power-up transient |
| tt | 7 | 125 | 2.7 | 121.537 | 5.820 | supply sweep |
| tt | 7 | -40 | 3.6 | 124.520 | 5.886 | supply sweep |
| tt | 7 | 0 | 3.6 | 124.180 | 5.775 | supply sweep |
| tt | 7 | 27 | 3.6 | 123.832 | 5.748 | supply sweep |
| tt | 7 | 85 | 3.6 | 122.805 | 5.746 | power-up transient |
| tt | 7 | 125 | 3.6 | 121.808 | 5.791 | supply sweep |
| tt | 7 | 27 | 3 | 123.705 | 5.765 | supply sweep |
| tt | 7 | 27 | 3.3 | 123.761 | 5.756 | supply sweep |
| slow | 12 | -40 | 2.7 | 124.815 | 5.705 | supply sweep |
| slow | 12 | 0 | 2.7 | 124.517 | 5.614 | supply sweep |
| slow | 12 | 27 | 2.7 | 124.194 | 5.594 | supply sweep |
| slow | 12 | 85 | 2.7 | 123.106 | 5.603 | power-up transient |
| slow | 12 | 125 | 2.7 | 122.114 | 5.648 | supply sweep |
| slow | 12 | -40 | 3.6 | 124.987 | 5.679 | supply sweep |
| slow | 12 | 0 | 3.6 | 124.685 | 5.587 | supply sweep |
| slow | 12 | 27 | 3.6 | 124.366 | 5.565 | supply sweep |
| slow | 12 | 85 | 3.6 | 123.404 | 5.576 | power-up transient |
| slow | 12 | 125 | 3.6 | 122.542 | 5.622 | supply sweep |
| slow | 12 | 27 | 3 | 124.256 | 5.583 | supply sweep |
| slow | 12 | 27 | 3.3 | 124.309 | 5.573 | supply sweep |

f0 lies between 121.5 and 125.0 kHz at every point, inside the specification's 115 to 135 kHz.

## Pattern trace

runs/pattern_trace.sp is the pattern bench's deck (10110010 at 8 kbit/s from 10 mV peak at the coil, one bit after the word) with the coil voltage, the envelope node and ith written as well. runs/pattern_trace.csv keeps the coil's lowest and highest value and the mean of the envelope and ith over each 8 us carrier cycle.

| figure | tt |
|---|---|
| trim_code | 7 |
| trim_f0_khz | 123.587 |
| trim_coil_gain | 19.8603 |
