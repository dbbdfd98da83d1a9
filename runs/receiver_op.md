# Receiver operating point at every trim code

Recorded from `signoff sim runs/receiver_op.toml receiver_op --corner tt,slow,fast -j 3` (runs/receiver_op.py) on
the netlists of commit e82cd73, with the filter core extracted and the rectifier, slicer, bias, pdnet and receiver
as schematics. The whole receiver runs with pd low at 27 C, 3.3 V and 1.2 V logic, as in the trim search, in the
process, resistor and capacitor corner named. A code reaches the active state when bgood and run are above
0.9 VDD and VCM lies within 0.45 to 0.55 VDD.

| method | meaning |
|---|---|
| dynamic gmin | Newton failed from the start and dynamic gmin stepping found a DC solution |
| transient | gmin and source stepping failed and ngspice took the trim search's transient fallback (80 us in 20 ns steps), which is not a DC solution |

| code | tt | slow | fast |
|---|---|---|---|
| 0 | dynamic gmin, active | dynamic gmin, active | dynamic gmin, active |
| 1 | dynamic gmin, active | dynamic gmin, active | dynamic gmin, active |
| 2 | dynamic gmin, active | dynamic gmin, active | dynamic gmin, active |
| 3 | dynamic gmin, active | dynamic gmin, active | dynamic gmin, active |
| 4 | dynamic gmin, active | dynamic gmin, active | dynamic gmin, active |
| 5 | dynamic gmin, active | dynamic gmin, active | dynamic gmin, active |
| 6 | dynamic gmin, active | dynamic gmin, active | dynamic gmin, active |
| 7 | dynamic gmin, active | dynamic gmin, active | dynamic gmin, active |
| 8 | dynamic gmin, active | dynamic gmin, active | dynamic gmin, active |
| 9 | dynamic gmin, active | dynamic gmin, active | dynamic gmin, active |
| 10 | dynamic gmin, active | dynamic gmin, active | dynamic gmin, active |
| 11 | transient, active | dynamic gmin, active | dynamic gmin, active |
| 12 | dynamic gmin, active | dynamic gmin, active | dynamic gmin, active |
| 13 | transient, active | dynamic gmin, active | dynamic gmin, active |
| 14 | dynamic gmin, active | dynamic gmin, active | dynamic gmin, active |
| 15 | dynamic gmin, active | dynamic gmin, active | dynamic gmin, active |

Every code lands in the active state (bgood and run at VDD, VCM at 0.500 VDD); the supply current rises from
19.48 to 29.72 uA at tt, 17.87 to 27.26 uA at slow and 21.45 to 32.73 uA at fast over the codes. Plain Newton
from the start converged at no code and no corner. The row receiver_op_fallbacks (at most 0) read 2 at tt (codes
11 and 13), 0 at slow and 0 at fast, and receiver_op_active (16 codes by a DC solution) read 14, 16 and 16, so
both rows are missed at tt alone.

The record of commit 2c983c6, before the filter's park switches on run were taken out, had every code at fast on
the transient fallback, codes 10 and 14 at tt and code 14 at slow (doc/design_notes.rst, No operating point at ff
and 27 C).
