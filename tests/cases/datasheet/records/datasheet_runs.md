<!-- written by runs/datasheet_runs.py; rerun it to renew this record -->
# Recorded runs for the datasheet

Made on the netlists of commit 0000000.

| process | code | temperature (C) | VDD (V) | f0 (kHz) | Q |
|---|---|---|---|---|---|
| tt | 7 | -40 | 2.7 | 126.500 | 5.900 |
| tt | 7 | 125 | 2.7 | 121.000 | 5.600 |
| tt | 7 | 27 | 3.3 | 124.000 | 5.800 |
| tt | 7 | 27 | 3.6 | 124.250 | 5.790 |
