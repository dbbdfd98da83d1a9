# Crossings

Written by `make crossings` (runs/crossings.py), which runs `signoff sim runs/crossings.toml BENCH --corner CORNER --samples 0` for each pair, in the nominal sample. signoff gave: Schematic of rectifier, slicer, levelshift, vcmbuf; Schematic of vcmbuf; Schematic of vcmbuf, levelshift; Schematic of vcmbuf, rectifier. Rows with their own supplies (the bandpass rows at 2.7 V and 3.6 V) run at those supplies.

| crossing | corner | MOS | rppd and cmim | temperature (C) | VDD (V) |
|---|---|---|---|---|---|
| slow, cold, 3.6 V | slow_cold_3v6 | ss | wcs | -40 | 3.6 |
| fast, hot, 2.7 V | fast_hot_2v7 | ff | bcs | 125 | 2.7 |
| ss with bcs passives | ss_bcs_passives | ss | bcs | -40 | 2.7 |
| ff with wcs passives | ff_wcs_passives | ff | wcs | 125 | 3.6 |

| crossing | bench | block | result | rows |
|---|---|---|---|---|
| slow, cold, 3.6 V | startup | bias | met | startup met on the schematic: 8.81676 us (at most 20) at slow_cold_3v6; 3 values from 0 to 8.8168 |
| slow, cold, 3.6 V | stability | vcm follower and rectifier loops | met | stability met on the schematic: 49.97 deg (at least 45) at slow_cold_3v6 |
| slow, cold, 3.6 V | bandpass | filter core | met | f0 met on the schematic: 124.815 kHz (at least 115, at most 135) at slow_cold_3v6 vdd=2.7; 2 values from 124.81 to 124.99; trim_reaches_down met on the schematic: 71.448 kHz (at most 125) at slow_cold_3v6 vdd=2.7; 2 values from 71.448 to 71.448; trim_reaches_up met on the schematic: 137.161 kHz (at least 125) at slow_cold_3v6 vdd=2.7; 2 values from 137.16 to 137.16; q met on the schematic: 5.497 (at least 4, at most 8) at slow_cold_3v6 vdd=3.6; 2 values from 5.497 to 5.521; rejection_250k met on the schematic: 18.98 dB (at least 14) at slow_cold_3v6 vdd=3.6; 2 values from 18.98 to 19.05 |
| slow, cold, 3.6 V | wake | rectifier, slicer, pdnet | met | wake_time met on the schematic: 79.55 us (at most 100) at slow_cold_3v6; wake_glitches met on the schematic: 0 (at most 0) at slow_cold_3v6 |
| fast, hot, 2.7 V | startup | bias | met | startup met on the schematic: 5.8021 us (at most 20) at fast_hot_2v7; 3 values from 0 to 5.8021 |
| fast, hot, 2.7 V | stability | vcm follower and rectifier loops | met | stability met on the schematic: 49.17 deg (at least 45) at fast_hot_2v7 |
| fast, hot, 2.7 V | bandpass | filter core | met | f0 met on the schematic: 123.716 kHz (at least 115, at most 135) at fast_hot_2v7 vdd=2.7; 2 values from 123.72 to 123.97; trim_reaches_down met on the schematic: 106.39 kHz (at most 125) at fast_hot_2v7 vdd=2.7; 2 values from 106.39 to 106.39; trim_reaches_up met on the schematic: 203.81 kHz (at least 125) at fast_hot_2v7 vdd=2.7; 2 values from 203.81 to 203.81; q met on the schematic: 6.559 (at least 4, at most 8) at fast_hot_2v7 vdd=2.7; 2 values from 6.518 to 6.559; rejection_250k met on the schematic: 19.67 dB (at least 14) at fast_hot_2v7 vdd=3.6; 2 values from 19.67 to 19.75 |
| fast, hot, 2.7 V | wake | rectifier, slicer, pdnet | met | wake_time met on the schematic: 53.46 us (at most 100) at fast_hot_2v7; wake_glitches met on the schematic: 0 (at most 0) at fast_hot_2v7 |
| ss with bcs passives | startup | bias | met | startup met on the schematic: 8.6632 us (at most 20) at ss_bcs_passives; 3 values from 0 to 8.6632 |
| ss with bcs passives | stability | vcm follower and rectifier loops | met | stability met on the schematic: 49.34 deg (at least 45) at ss_bcs_passives |
| ss with bcs passives | bandpass | filter core | met | f0 met on the schematic: 127.192 kHz (at least 115, at most 135) at ss_bcs_passives vdd=3.6; 2 values from 127.01 to 127.19; trim_reaches_down met on the schematic: 106.476 kHz (at most 125) at ss_bcs_passives vdd=2.7; 2 values from 106.48 to 106.48; trim_reaches_up met on the schematic: 203.625 kHz (at least 125) at ss_bcs_passives vdd=2.7; 2 values from 203.62 to 203.62; q met on the schematic: 6.934 (at least 4, at most 8) at ss_bcs_passives vdd=2.7; 2 values from 6.878 to 6.934; rejection_250k met on the schematic: 19.73 dB (at least 14) at ss_bcs_passives vdd=3.6; 2 values from 19.73 to 19.81 |
| ss with bcs passives | wake | rectifier, slicer, pdnet | met | wake_time met on the schematic: 83.19 us (at most 100) at ss_bcs_passives; wake_glitches met on the schematic: 0 (at most 0) at ss_bcs_passives |
| ff with wcs passives | startup | bias | met | startup met on the schematic: 5.62166 us (at most 20) at ff_wcs_passives; 3 values from 0 to 5.6217 |
| ff with wcs passives | stability | vcm follower and rectifier loops | met | stability met on the schematic: 49.84 deg (at least 45) at ff_wcs_passives |
| ff with wcs passives | bandpass | filter core | met | f0 met on the schematic: 122.039 kHz (at least 115, at most 135) at ff_wcs_passives vdd=2.7; 2 values from 122.04 to 122.32; trim_reaches_down met on the schematic: 71.393 kHz (at most 125) at ff_wcs_passives vdd=2.7; 2 values from 71.393 to 71.393; trim_reaches_up met on the schematic: 137.234 kHz (at least 125) at ff_wcs_passives vdd=2.7; 2 values from 137.23 to 137.23; q met on the schematic: 5.358 (at least 4, at most 8) at ff_wcs_passives vdd=3.6; 2 values from 5.358 to 5.376; rejection_250k met on the schematic: 19.02 dB (at least 14) at ff_wcs_passives vdd=3.6; 2 values from 19.02 to 19.09 |
| ff with wcs passives | wake | rectifier, slicer, pdnet | met | wake_time met on the schematic: 59.95 us (at most 100) at ff_wcs_passives; wake_glitches met on the schematic: 0 (at most 0) at ff_wcs_passives |
