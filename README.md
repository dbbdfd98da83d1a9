# hoist-wake

hoist-wake is a 125 kHz on-off-keyed wake-up receiver macro for IHP SG13G2, built on sg13_hv MOS, rppd resistors
and cap_cmim capacitors. It runs from 2.7 V to 3.6 V over -40 C to 125 C. The voltage of a resonant pickup coil is
filtered by a current-mode KHN bandpass biquad made of three differential-voltage current-controlled conveyor
transconductance amplifiers (DVCCCTA), rectified in current mode and sliced by a continuous-time comparator with
hysteresis. A constant-gm bias on rppd with a 4-bit trim sets every current, and a power-down network parks every
node and sequences the release.

```
 coil --inp/inn--> FILTER CORE --iop--> RECTIFIER --|i|--> SLICER --data--> correlator (VDDD)
                   3 DVCCCTA, C1, C2                       ith, 10 % hysteresis
                        ^ ib1, ib2, vcm        ^ ibr          ^ ith, ibs
                   BIAS: beta multiplier on rppd, start-up, flat ith, 4-bit trim, VCM follower, bgood
                   PDNET: level shifters for pd and trim, run after bgood, blank timer
```

## Results

Every figure below is from the schematic (no block is drawn yet), simulated in ngspice with the kit's models at
the corner named, by the bench named. Rows that are not met, and parts not built yet, are listed in
`signoff/pending`.

All figures are from the schematic; no block is drawn yet. They come from one whole `signoff run` of
signoff/hoist_wake.toml (.ci/run in a fresh clone), each at the corner's own supply and temperature unless a
supply is named. Threshold figures are per mismatch sample and are given in signoff/pending.

| figure | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| pattern bit errors, 10 mV at the coil | 0 | 0 | 0 | 0 | pattern |
| largest pulse-width error | 40 % | 5.6 % | 7.1 % | 8.5 % | pattern |
| trim code found at 27 C, 3.3 V | | 9 | 15 | 3 | pattern |
| f0 after trim, 2.7 V / 3.6 V | 115 to 135 kHz | 117.4 / 132.1 | 124.9 / 142.7 | 106.4 / 118.9 | bandpass |
| Q at code 8, 2.7 V / 3.6 V | 4 to 8 | 5.34 / 5.47 | 5.17 / 5.32 | 5.63 / 5.75 | bandpass |
| rejection at 250 kHz, 2.7 V / 3.6 V | 14 dB | 19.2 / 17.7 | 18.1 / 16.2 | 20.9 / 19.6 | bandpass |
| f0 at code 0 / code 15, 27 C, 3.3 V | reach 125 kHz | 91.4 / 155.8 | 73.8 / 126.0 | 115.6 / 196.5 | bandpass |
| wake time after release, carrier present | 100 us | 70.3 | 72.8 | 63.6 | wake |
| slicer edges after an idle release | 0 | 0 | 0 | 2 | wake |
| active supply current | 80 uA | 20.8 | | 25.8 | supply |
| power-down current, both supplies | 0.5 uA | 0.0002 | | 0.049 | supply |
| VCM follower phase margin | 45 deg | 49.7 | 50.7 | 49.0 | stability |
| VCM output impedance at 125 kHz | 250 Ohm (budget) | 138 | 208 | 104 | stability |
| bias settling after release or ramp | 20 us | 8.8 | 8.9 | 8.7 | startup |

A whole `signoff run` of this version (.ci/run in a fresh clone, 50 minutes of benches on 8 cores) ended SIGNOFF
OPEN. It met pattern_typical, pattern and pulse_width at tt, slow and fast, and also trim_reaches_down,
trim_reaches_up, q, rejection_250k, wake_time, active_current, powerdown_current, stability and startup. f0,
wake_glitches, threshold and idle_toggles were missed, and the model, logic and flow rows have no bench yet; each
stands in `signoff/pending` with its reason.

## Ports

| port | direction | level | function |
|---|---|---|---|
| inp, inn | in | vdd/2 common mode | coil terminals, 2.4 MOhm from each to vcm |
| pd_lv | in | VDDD | power-down, high asserted |
| trim_lv0..3 | in | VDDD | trim code, trim_lv3 the most significant bit; f0 scales with (23 + code)/31 |
| data | out | VDDD | sliced carrier envelope, high while the carrier is present |
| vdd | supply | 2.7 to 3.6 V | analog supply |
| vddd | supply | 1.08 to 1.32 V | logic supply of the level shifters and the data driver |
| vss | supply | 0 V | ground |

The blocks keep the ports of the architecture with these changes. The conveyor has a vcm port, because its O
stage and references need the filter ground. Its X stage is a weak-inversion PMOS pair whose output current is
conveyed to X, Z and ZC; this holds as a conveyor only while X sits on vcm, which every instance does. The VCM
follower is a cell of its own (vcmbuf), so that its loop can be opened in the stability bench. Every bias output
sources its current from vdd into a diode of the consumer, except ith, which ends on the slicer's reference
resistor. D1's O+ output carries 26 units of the O stage (about 43 uS) to the rectifier in every instance.

## Use

The project needs the sign-off tool `signoff`, installed on the machine, as well as ngspice 45, the IHP SG13G2 kit
under `$PDK_ROOT` and Python 3 with numpy and pytest. Only a `signoff run` whose last line reads `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that every failing item is on the pending list.

Run the receiver at the typical corner (the pattern bench, 10110010 at 8 kbit/s from 10 mV at the coil):

    make sim BENCH=pattern CORNER=tt

Run the tests of the measurement code:

    make test

Other targets:

| target | what it does |
|---|---|
| `make tables` | sweeps sg13_hv NMOS and PMOS in ngspice and writes gm/ID tables to build/design |
| `make size` | writes ip/sizes.spice from design/targets.toml and the tables |
| `make sim BENCH=wake CORNER=slow TEMP=-40 VDD=2.7` | runs one bench at one set of conditions in build/sim |
| `make signoff` | runs `signoff run signoff/hoist_wake.toml` |
| `make layout`, `make model`, `make logic`, `make datasheet` | not built yet (see signoff/pending) |

`.ci/run` installs what it needs, builds the tables and sizes, runs `signoff run` on every configuration in signoff/,
runs `make test` and prints signoff/pending.

## Files

| folder | contents |
|---|---|
| ip/ | one hand-written subcircuit a file: dvcccta, filter_core, bias, vcmbuf, rectifier, slicer, levelshift, pdnet, receiver; sizes.spice is generated |
| benches/ | ngspice decks, the bandpass command, the coil model and the trim search |
| measure/ | f0, Q, pulse and threshold measurement code |
| design/ | gm/ID tables and sizing |
| signoff/ | sign-off configuration, the copy of the locked limits, and the pending list |
| doc/ | design review and design notes |
| tests/ | pytest tests of the measurement code and sizes |
