# Receiver operating point at every trim code

Recorded from `signoff sim runs/receiver_op.toml receiver_op --corner tt,slow,fast -j 3` (runs/receiver_op.py) on
the netlists of commit 2c983c6, with the filter core extracted and the rectifier, slicer, bias, pdnet and receiver
as schematics. The whole receiver runs with pd low at 27 C, 3.3 V and 1.2 V logic, as in the trim search, in the
process, resistor and capacitor corner named. A code reaches the active state when bgood and run are above
0.9 VDD and VCM lies within 0.45 to 0.55 VDD.

| method | meaning |
|---|---|
| dynamic gmin | Newton failed from the start and dynamic gmin stepping found a DC solution |
| transient | gmin and source stepping failed and ngspice took the trim search's transient fallback (80 us in 20 ns steps), which is not a DC solution |

| code | tt | slow | fast |
|---|---|---|---|
| 0 | dynamic gmin, active | dynamic gmin, active | transient, active |
| 1 | dynamic gmin, active | dynamic gmin, active | transient, active |
| 2 | dynamic gmin, active | dynamic gmin, active | transient, active |
| 3 | dynamic gmin, active | dynamic gmin, active | transient, active |
| 4 | dynamic gmin, active | dynamic gmin, active | transient, active |
| 5 | dynamic gmin, active | dynamic gmin, active | transient, active |
| 6 | dynamic gmin, active | dynamic gmin, active | transient, active |
| 7 | dynamic gmin, active | dynamic gmin, active | transient, active |
| 8 | dynamic gmin, active | dynamic gmin, active | transient, active |
| 9 | dynamic gmin, active | dynamic gmin, active | transient, active |
| 10 | transient, active | dynamic gmin, active | transient, active |
| 11 | dynamic gmin, active | dynamic gmin, active | transient, active |
| 12 | dynamic gmin, active | dynamic gmin, active | transient, active |
| 13 | dynamic gmin, active | dynamic gmin, active | transient, active |
| 14 | transient, active | transient, active | transient, active |
| 15 | dynamic gmin, active | dynamic gmin, active | not run |

Every code that ran lands in the active state (bgood and run at VDD, VCM at 0.500 VDD), and the supply current
rises from 19.5 to 29.7 uA at tt over the codes. Plain Newton from the start converged at no code and no corner.
The row receiver_op_active (16 codes by a DC solution) read 14 at tt and 15 at slow, and receiver_op_fallbacks
(at most 0) read 2 and 1, so both rows are missed there. At fast every code took the transient fallback, each
about two minutes on the loaded machine, and the bench passed its 30-minute limit before code 15, so the fast
corner gave no row figure.
