Design review runs
==================

Written by ``python3 runs/review.py --recorded`` from the runs of ``make review`` in build/review, which ran ``signoff sim runs/review.toml`` for each row. 
The --schematic runs simulate the filter core as schematic, the others as signoff gives it.

| Id | Bench | Corner | Options | Run | Figure (worst) | Result |
|---|---|---|---|---|---|---|
| R2 | review_vcm | tt |  | 1 kOhm in series with the VCM follower | q_change_pct = 0.31 (of 1) | pass |
| R2 | review_vcm | tt |  | gain from VDD ripple to BP at 125 kHz | ripple_to_bp = 0.02766 (of 1) | pass |
| R3 | review_offset | tt | --schematic | data edges after blank, 6 mV on a D2 input, both signs | edges_after_blank = 0 (of 1) | pass |
| R5 | pattern | tt | --samples 9 | bit errors, samples 1 to 9 and nominal | bit_errors = 0 (of 10) | pass |
| R5 | pattern | tt | --samples 9 | worst pulse-width error, samples 1 to 9 and nominal | width_error_pct = 20.12 (of 10) | pass |
| R5 | pattern | slow | --samples 9 | bit errors, samples 1 to 9 and nominal | bit_errors = 0 (of 9); a run gave no value | fail |
| R5 | pattern | slow | --samples 9 | worst pulse-width error, samples 1 to 9 and nominal | width_error_pct = 23.61 (of 9); a run gave no value | fail |
| R5 | pattern | fast | --samples 9 | bit errors, samples 1 to 9 and nominal | bit_errors = 0 (of 10) | pass |
| R5 | pattern | fast | --samples 9 | worst pulse-width error, samples 1 to 9 and nominal | width_error_pct = 14.24 (of 10) | pass |
| R7 | review_amplitude | slow |  | largest f0 shift from 1 to 20 mV of carrier | f0_shift_max_pct = -0.551 (of 1) | pass |
| F4 | bursts | slow |  | bit errors, the word, eight bits of carrier and eight of silence | bit_errors = 0 (of 1) | pass |
| F4 | bursts | slow |  | worst pulse-width error of the word and the burst | width_error_pct = 8.34 (of 1) | pass |
| F4 | bursts | slow |  | fall of data after the eight-bit burst (one bit is 125 us) | fall_delay_us = 79.94 (of 1) | pass |
| F4 | bursts | fast |  | bit errors, the word, eight bits of carrier and eight of silence | bit_errors = 0 (of 1) | pass |
| F4 | bursts | fast |  | worst pulse-width error of the word and the burst | width_error_pct = 6.63 (of 1) | pass |
| F4 | bursts | fast |  | fall of data after the eight-bit burst (one bit is 125 us) | fall_delay_us = 75.19 (of 1) | pass |
