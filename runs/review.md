Design review runs
==================

Made by ``python3 benches/review.py``, which runs ``signoff sim runs/review.toml`` for each row. 
The --schematic runs simulate the filter core as schematic, the others as signoff gives it.

| Id | Bench | Corner | Options | Run | Figure (worst) | Result |
|---|---|---|---|---|---|---|
| R2 | review_vcm | tt |  | 1 kOhm in series with the VCM follower | q_change_pct = 0.137 (of 1) | pass |
| R2 | review_vcm | tt |  | gain from VDD ripple to BP at 125 kHz | ripple_to_bp = 0.03377 (of 1) | pass |
| R3 | review_offset | tt | --schematic | data edges after blank, 6 mV on a D2 input, both signs | edges_after_blank = 0 (of 1) | pass |
| R5 | pattern | tt | --samples 2 | bit errors, samples 1 to 2 and nominal | not measured | fail |
| R5 | pattern | tt | --samples 2 | worst pulse-width error, samples 1 to 2 and nominal | not measured | fail |
| F4 | bursts | tt |  | bit errors, bursts of one to eight bits of carrier and of silence | not measured | fail |
| F4 | bursts | tt |  | latest fall of data after the carrier stops (one bit is 125 us) | not measured | fail |
| F4 | bursts | slow |  | bit errors, bursts at slow | not measured | fail |
| F4 | bursts | slow |  | latest fall of data after the carrier stops at slow | not measured | fail |
| R7 | review_amplitude | slow |  | largest f0 shift from 1 to 20 mV of carrier | f0_shift_max_pct = -0.512 (of 1) | pass |
