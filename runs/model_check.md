# Model against transistors

Written by `python3 runs/model_check.py build/signoff/hoist_wake/spec`, run on the build tree of the .ci/run of 3102f5a in a fresh clone. The model is model/hoist_wake.va, compiled with OpenVAF and driven through the bench coil, once with its defaults (the model bench at tt and trim code 8, f0 130.57 kHz) and once with f0 set to the transistors' trimmed 123.59 kHz (code 7), because the trim moves f0 and leaves Q, gain and the coil-referred threshold. The transistor figures are from the sign-off run of 3102f5a (extracted filter core, the spec folder of its .ci/run).

## Pattern 10110010 at 8 kbit/s, 10 mV peak at the coil, tt

The model runs the pattern bench's word and carrier (benches/pattern.sp) without noise. The transistors are that bench's run at tt.

| pulse | sent width (us) | model, code 8 (us) | model, trimmed f0 (us) | transistors (us) |
|---|---|---|---|---|
| 1 | 125 | 117.7 | 125.7 | 133.7 |
| 2 | 250 | 253.4 | 261.2 | 267.2 |
| 3 | 125 | 117.9 | 125.7 | 134.2 |

| figure | model, code 8 | model, trimmed f0 | transistors |
|---|---|---|---|
| bit errors | 0 | 0 | 0 |
| worst pulse-width error (%) | 5.83 | 4.48 | 7.38 |
| latency of the first edge (us) | 62.03 | 58.94 | 64.55 |

## Threshold at tt

The model runs the threshold bench's ramped carrier (benches/threshold.sp), and its trip is referred to the coil as that bench's post script refers it, with the model's f0 and Q in the filter delay. The transistor figures are the threshold row's 20 mismatch samples at tt, each at its own trimmed code.

| figure | model, code 8 | model, trimmed f0 | transistors, median | transistors, range |
|---|---|---|---|---|
| coil-referred threshold (mV) | 5.198 | 4.875 | 4.765 | 4.077 to 5.368 |
