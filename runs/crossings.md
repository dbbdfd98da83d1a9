# Crossings

Written by `make crossings` (benches/crossings.py), which runs `signoff sim runs/crossings.toml BENCH --corner CORNER --samples 0` for each pair, in the nominal sample. signoff gave: Schematic of rectifier, slicer, levelshift, vcmbuf; Schematic of vcmbuf; Schematic of vcmbuf, levelshift; Schematic of vcmbuf, rectifier. Rows with their own supplies (the bandpass rows at 2.7 V and 3.6 V) run at those supplies.

| crossing | corner | MOS | rppd and cmim | temperature (C) | VDD (V) |
|---|---|---|---|---|---|
| slow, cold, 3.6 V | slow_cold_3v6 | ss | wcs | -40 | 3.6 |
| fast, hot, 2.7 V | fast_hot_2v7 | ff | bcs | 125 | 2.7 |
| ss with bcs passives | ss_bcs_passives | ss | bcs | -40 | 2.7 |
| ff with wcs passives | ff_wcs_passives | ff | wcs | 125 | 3.6 |

| crossing | bench | block | result | rows |
|---|---|---|---|---|
| slow, cold, 3.6 V | startup | bias | met | startup met on the schematic: 7.71452 us (at most 20) at slow_cold_3v6; 3 values from 0 to 7.7145 |
| slow, cold, 3.6 V | stability | vcm follower and rectifier loops | met | stability met on the schematic: 50.09 deg (at least 45) at slow_cold_3v6 |
| slow, cold, 3.6 V | bandpass | filter core | met | f0 met on the schematic: 124.865 kHz (at least 115, at most 135) at slow_cold_3v6 vdd=2.7; 2 values from 124.86 to 125.11; trim_reaches_down met on the schematic: 78.717 kHz (at most 125) at slow_cold_3v6 vdd=2.7; 2 values from 78.717 to 78.717; trim_reaches_up met on the schematic: 128.74 kHz (at least 125) at slow_cold_3v6 vdd=2.7; 2 values from 128.74 to 128.74; q met on the schematic: 5.541 (at least 4, at most 8) at slow_cold_3v6 vdd=3.6; 2 values from 5.541 to 5.544; rejection_250k met on the schematic: 18.75 dB (at least 14) at slow_cold_3v6 vdd=3.6; 2 values from 18.75 to 18.78 |
| slow, cold, 3.6 V | wake | rectifier, slicer, pdnet | met | wake_time met on the schematic: 81.09 us (at most 100) at slow_cold_3v6; wake_glitches met on the schematic: 0 (at most 0) at slow_cold_3v6 |
| fast, hot, 2.7 V | startup | bias | met | startup met on the schematic: 6.19761 us (at most 20) at fast_hot_2v7; 3 values from 0 to 6.1976 |
| fast, hot, 2.7 V | stability | vcm follower and rectifier loops | met | stability met on the schematic: 49.25 deg (at least 45) at fast_hot_2v7 |
| fast, hot, 2.7 V | bandpass | filter core | met | f0 met on the schematic: 124.094 kHz (at least 115, at most 135) at fast_hot_2v7 vdd=2.7; 2 values from 124.09 to 124.39; trim_reaches_down met on the schematic: 116.997 kHz (at most 125) at fast_hot_2v7 vdd=2.7; 2 values from 117 to 117; trim_reaches_up met on the schematic: 191.452 kHz (at least 125) at fast_hot_2v7 vdd=2.7; 2 values from 191.45 to 191.45; q met on the schematic: 6.317 (at least 4, at most 8) at fast_hot_2v7 vdd=2.7; 2 values from 6.317 to 6.317; rejection_250k met on the schematic: 19.71 dB (at least 14) at fast_hot_2v7 vdd=3.6; 2 values from 19.71 to 19.74 |
| fast, hot, 2.7 V | wake | rectifier, slicer, pdnet | met | wake_time met on the schematic: 59.39 us (at most 100) at fast_hot_2v7; wake_glitches met on the schematic: 0 (at most 0) at fast_hot_2v7 |
| ss with bcs passives | startup | bias | met | startup met on the schematic: 8.51206 us (at most 20) at ss_bcs_passives; 3 values from 0 to 8.5121 |
| ss with bcs passives | stability | vcm follower and rectifier loops | met | stability met on the schematic: 49.42 deg (at least 45) at ss_bcs_passives |
| ss with bcs passives | bandpass | filter core | met | f0 met on the schematic: 126.522 kHz (at least 115, at most 135) at ss_bcs_passives vdd=3.6; 2 values from 126.27 to 126.52; trim_reaches_down met on the schematic: 117.108 kHz (at most 125) at ss_bcs_passives vdd=2.7; 2 values from 117.11 to 117.11; trim_reaches_up met on the schematic: 191.133 kHz (at least 125) at ss_bcs_passives vdd=2.7; 2 values from 191.13 to 191.13; q met on the schematic: 6.26 (at least 4, at most 8) at ss_bcs_passives vdd=2.7; 2 values from 6.252 to 6.26; rejection_250k met on the schematic: 19.31 dB (at least 14) at ss_bcs_passives vdd=3.6; 2 values from 19.31 to 19.35 |
| ss with bcs passives | wake | rectifier, slicer, pdnet | did not run (wake ss_bcs_passives: trim_code=2, trim_f0_khz=127.08, trim_q=5.458, trim_sweeps=3, wake_us=1000, carrier_glitches=0, run_us=19.93, blank_after_run_us=25.83, idle_glitches=2) | wake_time missed on the schematic: 1000 us (at most 100) at ss_bcs_passives; wake_glitches missed on the schematic: 2 (at most 0) at ss_bcs_passives |
| ff with wcs passives | startup | bias | met | startup met on the schematic: 5.27696 us (at most 20) at ff_wcs_passives; 3 values from 0 to 5.277 |
| ff with wcs passives | stability | vcm follower and rectifier loops | met | stability met on the schematic: 49.96 deg (at least 45) at ff_wcs_passives |
| ff with wcs passives | bandpass | filter core | met | f0 met on the schematic: 123.211 kHz (at least 115, at most 135) at ff_wcs_passives vdd=2.7; 2 values from 123.21 to 123.5; trim_reaches_down met on the schematic: 78.782 kHz (at most 125) at ff_wcs_passives vdd=2.7; 2 values from 78.782 to 78.782; trim_reaches_up met on the schematic: 128.981 kHz (at least 125) at ff_wcs_passives vdd=2.7; 2 values from 128.98 to 128.98; q met on the schematic: 5.621 (at least 4, at most 8) at ff_wcs_passives vdd=2.7; 2 values from 5.621 to 5.629; rejection_250k met on the schematic: 19.08 dB (at least 14) at ff_wcs_passives vdd=3.6; 2 values from 19.08 to 19.11 |
| ff with wcs passives | wake | rectifier, slicer, pdnet | met | wake_time met on the schematic: 88.78 us (at most 100) at ff_wcs_passives; wake_glitches met on the schematic: 0 (at most 0) at ff_wcs_passives |
