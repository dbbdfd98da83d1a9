# Receiver operating point at every trim code

Written from `signoff sim runs/receiver_op.toml receiver_op --corner CORNER` (runs/receiver_op.py) on the extracted
filter core, with the rectifier, slicer, bias, pdnet and receiver as schematics. The whole receiver runs with pd low
at 27 C, 3.3 V and 1.2 V logic, as in the trim search, in the process, resistor and capacitor corner named.
A code reaches the active state when bgood and run are above 0.9 VDD and VCM lies within 0.45 to 0.55 VDD.

| method | meaning |
|---|---|
| dynamic gmin | Newton failed from the start and dynamic gmin stepping found a DC solution |
| transient | gmin and source stepping failed and ngspice took its transient fallback (80 us in 20 ns steps), which is not a DC solution |
| no solution | every method failed, the fallback as well |

| code | tt | slow | fast |
|---|---|---|---|
| 0 | dynamic gmin, active | transient, active | dynamic gmin, active |
| 1 | dynamic gmin, active | dynamic gmin, active | dynamic gmin, active |
| 2 | dynamic gmin, active | transient, active | dynamic gmin, active |
| 3 | dynamic gmin, active | transient, active | dynamic gmin, active |
| 4 | dynamic gmin, active | dynamic gmin, active | dynamic gmin, active |
| 5 | no DC solution | transient, active | no DC solution |
| 6 | no DC solution | transient, active | no DC solution |
| 7 | dynamic gmin, active | transient, active | dynamic gmin, active |
| 8 | dynamic gmin or transient, active (see note) | dynamic gmin, active | dynamic gmin, active |
| 9 | dynamic gmin or transient, active (see note) | transient, active | dynamic gmin, active |
| 10 | dynamic gmin or transient, active (see note) | transient, active | no DC solution |
| 11 | dynamic gmin or transient, active (see note) | dynamic gmin, active | not run |
| 12 | dynamic gmin or transient, active (see note) | dynamic gmin, active | not run |
| 13 | dynamic gmin or transient, active (see note) | transient, active | not run |
| 14 | dynamic gmin or transient, active (see note) | transient, active | not run |
| 15 | no solution | dynamic gmin, active | not run |

Active codes reached by a DC solution: tt 6 of the 9 codes whose method is known (0 to 7 and 15) plus five of
codes 8 to 14, slow 6 of 16 (1, 4, 8, 11, 12 and 15), fast 8 of the 11 codes run. The row receiver_op_fallbacks
(at most 0) is missed at every corner.

| corner | runs/receiver_op.py as run | what it gave |
|---|---|---|
| tt | one ngspice run for all codes, 80 us fallback (commit 0c2afc3); codes 0 to 7 again, one run a code, two-step fallback (commit b2867a6) | 16 operating points: 11 by dynamic gmin stepping, 5 by the transient fallback (4 active, code 15 failed with 'timestep too small' on pd_lv); codes 0 to 14 active; the per-code run gave the methods of codes 0 to 7 |
| slow | one ngspice run for all codes, 80 us fallback (commit 0c2afc3) | 6 by dynamic gmin stepping, 10 by the transient fallback, all 16 active |
| fast | one run a code, two-step fallback (commit b2867a6), stopped after code 10 | codes 0 to 4 and 7 to 9 by dynamic gmin stepping and active; 5, 6 and 10 found no DC solution |

Note. In the single run ngspice writes the stepping notes to stderr and the echoes to stdout, so the method of each
code was taken from the order of the notes (one 'Starting dynamic gmin stepping' a code). At slow the states
confirm it: every fallback reads run at 0.999994 VDD and every DC solution 0.999999. At tt that log was lost
before the attribution, so codes 8 to 14 are given together. Plain Newton from the start converged at no code and
no corner. runs/receiver_op.py now runs each code in its own ngspice with the search's 80 us fallback.
