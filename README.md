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

The filter core is simulated as its extracted layout (Magic, capacitance only) and every other block as its
schematic, in ngspice with the kit's models. The figures below come from the `signoff run signoff/hoist_wake.toml`
of .ci/run in a fresh clone of commit 4b0eb88, in the nominal sample without mismatch unless a row says otherwise.
Every row below is met. That run ended SIGNOFF FAIL because the startup bench at slow stopped with 'timestep too
small' 659.8 us into its supply ramp and gave no value. The next commit runs that bench at 0.2 us steps, and
`signoff sim signoff/hoist_wake.toml startup --corner tt,slow,fast` on it gave the startup row below; .ci/run was
not run on it. Rows that are not met, and parts not built yet, stand in `signoff/pending`. In the same .ci/run
both planted faults of the receiver (skip_trim_search and short_zero_resistor) were caught, the filter core's
configuration ended SIGNOFF PASS, the tests passed (132), and the whole of .ci/run took 6869 s on 8 cores.

| figure | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| trim code found at 27 C, 3.3 V | | 7 | 12 | 3 | bandpass |
| f0 after trim, 2.7 V / 3.6 V | 115 to 135 kHz | 122.5 / 122.7 | 123.3 / 123.5 | 123.0 / 123.3 | bandpass |
| Q at code 8, 2.7 V / 3.6 V | 4 to 8 | 5.82 / 5.81 | 5.55 / 5.55 | 6.33 / 6.33 | bandpass |
| rejection at 250 kHz, 2.7 V / 3.6 V | 14 dB | 19.4 / 19.3 | 19.0 / 18.9 | 19.9 / 19.8 | bandpass |
| f0 at code 0 / code 15, 27 C, 3.3 V | reach 125 kHz | 86.4 / 165.1 | 71.1 / 136.8 | 106.4 / 203.3 | bandpass |
| pattern bit errors, 10 mV at the coil | 0 | 0 | 0 | 0 | pattern |
| largest pulse-width error | 40 % | 23.9 % | 23.7 % | 23.3 % | pattern |
| trim code of the pattern, wake and supply benches | | 7 | 12 | 3 | pattern, wake, supply |
| wake time after release, carrier present | 100 us | 71.3 | 85.0 | 63.4 | wake |
| slicer edges after an idle release | 0 | 0 | 0 | 0 | wake |
| active supply current | 80 uA | 27.2 | | 35.6 | supply |
| power-down current | 0.5 uA | 0.012 | | 0.047 | supply |
| smallest phase margin (VCM follower, rectifier input loop and servo) | 45 deg | 49.7 | 50.5 | 48.9 | stability |
| bias settling after release, ramp or dip (signoff sim of 666ab72) | 20 us | 6.4 | 9.2 | 4.9 | startup |

f0, Q and rejection at the corner are measured on the filter with its bias, and the code is searched on the whole
receiver with its coil. The trim law is (16 + code)/23. gm R of D2's X pair (gmr bench) is not part of the
sign-off run, and was last measured before the last bias changes.

The threshold bench of the same run (20 mismatch samples at each corner) read 3.24 to 4.45 mV at the coil at tt
(18 samples), 3.13 to 4.76 mV at slow (16) and 3.57 to 4.48 mV at fast (19), with no idle toggle, and its trim
search chose codes 6 to 9, 11 to 14 and 2 to 4. Five samples stopped with 'timestep too small' (typical 12 and
15, slow 5, 18 and 20) and two passed the bench's 15-minute limit (slow 9, fast 16), so the threshold and
idle_toggles rows stay in signoff/pending. The crossings (runs/crossings.md) and the design review's recorded runs
(runs/review.md) were made on commit 3376f7a, before the trim law and run driver of 71b1114, and were not
repeated.

## Layout of the filter core

The filter core (ip/filter_core.spice with its three conveyors of ip/dvcccta.spice) is drawn by
layout/filter_core.py with gdstk. Transistors, MIM capacitors and rppd strips are the kit's PCells, made one at a
time through the klayout module. The script reads every size from the netlists and places the devices in rows by
device group, with their terminals on Metal2 tracks beside each row, Metal3 columns at the side of each conveyor
and Metal4 buses between the conveyors, the park switches, the capacitors and the resistors. It stops when a
device of the netlist has no row, so the layout can't silently fall behind the schematic. Ports are labelled on
Metal4 in the top cell.

| devices | arrangement |
|---|---|
| X pair (xm5, xm6) and O pair (xm21, xm22) | ABBA in a well of its own on the tail net, six fingers each, a dummy at each end |
| X loads and copies (xm7 to xm16), O loads and copies (xm23 to xm34) | unit rows in common centroid, a dummy at each end |
| X cascodes (xm53 to xm56) and O cascodes (xm60 to xm64) | unit rows beside their loads, with their bias diodes, no dummies |
| PMOS mirrors (xm10 to xm15, xm26 to xm33) | unit rows in common centroid, a dummy at each end |
| bias sinks, xm1 with xm2 and xm17 with xm18 | common centroid, a dummy at each end, their cascodes in a unit row |
| tail sources xm3 with xm4 and xm19 with xm20 (ratios set by width) | common centroid, a dummy at each end, their cascodes in a row of their own |
| rectifier drive beside D1 (xm73 to xm78, the 24-unit O+ copy) | a cell of its own, its 24 units in common centroid |
| C1 and C2 | four units each on one row, ABBAABBA, on the common bottom plate vcm |
| common-mode resistors, inp and inn to vcm | two interleaved serpentines of 54 rppd strips of 88.9 um, a dummy strip at each end |

Each conveyor is one cell, placed three times in the same orientation, and D1 hands its O-stage mirror gates
down to the rectifier drive, so the O stage is drawn lowest in every conveyor. The tracks and columns of the mirror
gates (xleft, xright, xup, oleft, oright, odown, oup) have a free slot beside them, because their wiring sets the
mirror poles that lower 1/Q. Every NMOS row has a substrate tie along its track channel and every PMOS well its
own tie, so every N+ area lies within 20 um of a tie. The core measures 910.3 um by 372.7 um (0.339 mm2,
``make gds``). Magic extracts every finger and every dummy as a device, and the drawn core holds 461 MOS instances
against a budget of 500 (``make layout`` and .ci/run print the count).

`make gds` writes build/layout/filter_core.gds and measures LU.b and the wide-line spacings with
layout/rules.py. `make layout` then runs `signoff run signoff/filter_core.toml`, which checks the core with the
kit's KLayout deck on one thread, extracts it in Magic (capacitance only), compares it in netgen and simulates
the extracted core in benches/core.py, fed by the bias as schematic. The receiver benches of
signoff/hoist_wake.toml also simulate the extracted core, so the core carries no estimated wire loads.

`signoff run signoff/filter_core.toml` in the .ci/run of commit 4b0eb88 (fresh clone) ended SIGNOFF PASS, and
the figures below are from that run, each at the corner's own temperature and at the supply named, in the
nominal sample without mismatch.

| check or row | limit | result |
|---|---|---|
| DRC, kit's KLayout deck on one thread | 0 errors | 0 |
| LVS, Magic extraction and netgen | match | match |
| LU.b and wide-line spacing, layout/rules.py | 0 violations | 0 |
| planted fault tail_via_missing (tests/faults/) | caught | caught by LVS |
| core area | | 342,998 um2 |

| core_q, extracted core at code 8 | tt | slow | fast |
|---|---|---|---|
| Q at 2.7 V | 5.82 | 5.55 | 6.33 |
| Q at 3.6 V | 5.81 | 5.55 | 6.33 |
| f0 at 2.7 V / 3.6 V (kHz) | 127.7 / 127.9 | 106.1 / 106.3 | 154.7 / 155.1 |
| peak gain at 2.7 V / 3.6 V | 0.877 / 0.877 | 0.878 / 0.878 | 0.901 / 0.903 |

The limit of core_q is 4 to 8. Before the trim law (16 + code)/23, the same bench on the schematic (`signoff sim
signoff/filter_core.toml core --corner tt --schematic`) gave Q of 5.26, f0 of 129.5 and 129.8 kHz and a peak gain of 0.795 at 2.7 V and
3.6 V against 5.81, 126.5 and 126.7 kHz and 0.876 on the extracted core, so the drawn core raised Q and peak
gain by 10% and lowered f0 by 2%. On the core before the bias
rebuild, most of the rise came from about 30 fF of wiring on each X-stage mirror node (xleft, xright, xup),
which the sizing of gm1 does not yet include (doc/design_notes.rst).

## Ports

| port | direction | level | function |
|---|---|---|---|
| inp, inn | in | vdd/2 common mode | coil terminals, 2.4 MOhm from each to vcm |
| pd_lv | in | VDDD | power-down, high asserted |
| trim_lv0..3 | in | VDDD | trim code, trim_lv3 the most significant bit; f0 scales with (16 + code)/23 |
| data | out | VDDD | sliced carrier envelope, high while the carrier is present |
| vdd | supply | 2.7 to 3.6 V | analog supply |
| vddd | supply | 1.08 to 1.32 V | logic supply of the level shifters and the data driver |
| vss | supply | 0 V | ground |

The blocks keep the ports of the architecture with these changes. The conveyor has a vcm port, because its O
stage and references need the filter ground. Its X stage is a weak-inversion PMOS pair whose output current is
conveyed to X, Z and ZC; this holds as a conveyor only while X sits on vcm, which every instance does. The VCM
follower is a cell of its own (vcmbuf), so that its loop can be opened in the stability bench. Every bias output
sources its current from vdd into a diode of the consumer, except ith, which ends on the slicer's reference
resistor. D1's rectifier drive, a subcircuit of its own beside D1 fed from D1's O-stage mirror gates, carries 24
units of the O+ stage (48.5 uS from BP to iop at 125 kHz at tt) to the rectifier, while D2 and D3 keep unit O
stages.

## Use

The project needs the sign-off tool `signoff`, installed on the machine, as well as ngspice 45, the IHP SG13G2 kit
under `$PDK_ROOT` and Python 3 with numpy, pytest, gdstk and klayout. Only a `signoff run` whose last line reads `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that every failing item is on the pending list.

Run the receiver at the typical corner (the pattern bench, 10110010 at 8 kbit/s from 10 mV at the coil):

    make sim BENCH=pattern CORNER=tt

Run the tests of the measurement code:

    make test

Other targets:

| target | what it does |
|---|---|
| `make tables` | sweeps sg13_hv NMOS and PMOS in ngspice and writes gm/ID tables to build/design |
| `make size` | writes the widths of the devices listed in design/targets.toml into the netlists of ip/ (`SIZED=DIR` writes them elsewhere) |
| `make sim BENCH=wake CORNER=slow TEMP=-40 VDD=2.7` | runs one bench at one set of conditions in build/sim |
| `make signoff` | runs `signoff run signoff/hoist_wake.toml` |
| `make gds` | draws the filter core into build/layout/filter_core.gds and measures LU.b and the wide-line spacings |
| `make layout` | `make gds`, then `signoff run signoff/filter_core.toml` on the drawn core |
| `make layout-image` | redraws doc/filter_core_layout.png from the GDS |
| `make crossings` | runs the shortest bench of each block at the four crossings of runs/crossings.toml into runs/crossings.md |
| `make review` | runs the design review's recorded runs of runs/review.toml into runs/review.md |
| `make model`, `make logic`, `make datasheet` | not built yet (see signoff/pending) |

`.ci/run` installs what it needs, builds the tables and sizes, draws the filter core (`make gds`), runs `signoff run` on every configuration in signoff/,
runs `make test` and prints signoff/pending.

## Files

| folder | contents |
|---|---|
| ip/ | one hand-written subcircuit a file: dvcccta, filter_core, bias, vcmbuf, rectifier, slicer, levelshift, pdnet, receiver; the widths of the devices in design/targets.toml are written by design/size.py |
| benches/ | the sign-off benches: ngspice decks, the bandpass and core commands, the coil model and the trim search |
| measure/ | f0, Q, pulse and threshold measurement code |
| design/ | gm/ID tables and sizing |
| layout/ | the gdstk script of the filter core, the LU.b and wide-line spacing measurement, the MOS count, the layout picture |
| signoff/ | sign-off configuration, the copy of the locked limits, and the pending list |
| doc/ | design review, design notes and the layout picture |
| runs/ | the recorded runs outside sign-off (crossings, design review runs, bursts, receiver operating point) with their scripts, configurations and records |
| tests/ | pytest tests of the measurement code, sizes and rule measurement, and the planted faults |
