# Receiver operating point at every trim code

Recorded from `signoff sim runs/receiver_op.toml receiver_op` at the corners tt, slow and fast (runs/receiver_op.py)
on the netlists of commit 81e3f0a, with the filter core extracted and the rectifier, slicer, bias, pdnet and
receiver as schematics. The whole receiver runs with pd low at 27 C, 3.3 V and 1.2 V logic, as in the trim search,
in the process, resistor and capacitor corner named. A code reaches the active state when bgood and run are above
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
| 11 | dynamic gmin, active | dynamic gmin, active | dynamic gmin, active |
| 12 | dynamic gmin, active | dynamic gmin, active | dynamic gmin, active |
| 13 | dynamic gmin, active | dynamic gmin, active | dynamic gmin, active |
| 14 | dynamic gmin, active | dynamic gmin, active | dynamic gmin, active |
| 15 | dynamic gmin, active | dynamic gmin, active | dynamic gmin, active |

Every code lands in the active state by dynamic gmin stepping at every corner, with bgood and run at VDD and VCM at
0.500 VDD. The supply current rises over the codes from 19.5 to 29.7 uA at tt, from 17.9 to 27.3 uA at slow and
from 21.5 to 32.8 uA at fast. Plain Newton from the start converged at no code and no corner. Each operating point
took 20 to 38 s on the loaded machine. The rows receiver_op_active (16 codes) and receiver_op_fallbacks (none) are
met at all three corners.

On the netlists of 8f5a0ed, before the injector hold and the servo range hold, the same run gave dynamic gmin
stepping at every code at slow and fast and at 15 codes at tt, with code 13 at tt on the transient fallback
(Design notes, Receiver, Gmin stepping through the slicer's hysteresis).
