# hoist-wake

hoist-wake is a 125 kHz on-off-keyed wake-up receiver macro for IHP SG13G2, built on sg13_hv MOS, rppd resistors
and cap_cmim capacitors. It runs from 2.7 V to 3.6 V over -40 C to 125 C. The voltage of a resonant pickup coil is
filtered by a current-mode KHN bandpass biquad made of three differential-voltage current-controlled conveyor
transconductance amplifiers (DVCCCTA), rectified in current mode and sliced by a continuous-time comparator with
hysteresis. A constant-gm bias on rppd with a 4-bit trim sets every current, and a power-down network parks every
node and sequences the release. A SystemVerilog correlator on sg13g2_stdcell, clocked at 64 kHz, raises wake when
the sliced data carries the 8-bit wake word, and a Verilog-A model of the receiver, fitted from block benches at
each corner, drives the correlator's testbench. The datasheet is doc/datasheet.md.

```
 coil --inp/inn--> FILTER CORE --iop--> RECTIFIER --|i|--> SLICER --data--> correlator (VDDD)
                   3 DVCCCTA, C1, C2                       ith, 10 % hysteresis
                        ^ ib1, ib2, vcm        ^ ibr          ^ ith, ibs
                   BIAS: beta multiplier on rppd, start-up, ith, 4-bit trim, VCM follower, bgood
                   PDNET: level shifters for pd and trim, run after bgood, park timer, blank timer
```

## Results

The filter core is simulated as its extracted layout (Magic, capacitance only) and every other block as its
schematic, in ngspice with the kit's models. The figures below come from the `signoff run` of both configurations
in the .ci/run of commit 4b50c94 in a fresh clone, in the nominal sample without mismatch unless a row says
otherwise. filter_core and hoist_wake both ended SIGNOFF PASS.
Items still open stand in `signoff/pending`.

| figure | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| trim code found at 27 C, 3.3 V | | 7 | 12 | 3 | bandpass |
| f0 after trim, 2.7 V / 3.6 V (kHz) | 115 to 135 | 123.6 / 123.8 | 124.8 / 125.0 | 123.7 / 124.0 | bandpass |
| Q at code 8, 2.7 V / 3.6 V | 4 to 8 | 5.83 / 5.80 | 5.52 / 5.50 | 6.56 / 6.52 | bandpass |
| rejection at 250 kHz, 2.7 V / 3.6 V (dB) | 14 | 19.3 / 19.2 | 19.1 / 19.0 | 19.8 / 19.7 | bandpass |
| f0 at code 0 / code 15, 27 C, 3.3 V (kHz) | reach 125 | 86.3 / 165.7 | 71.4 / 137.2 | 106.4 / 203.8 | bandpass |
| pattern bit errors, 10 mV at the coil | 0 | 0 | 0 | 0 | pattern |
| largest pulse-width error | 40 % | 12.1 % | 13.1 % | 14.1 % | pattern |
| wake time after release, carrier present, first / second release (us) | 100 | 63.6 / 61.3 | 76.5 / 74.0 | 52.4 / 50.1 | wake |
| slicer edges after an idle release, both releases | 0 | 0 | 0 | 0 | wake |
| run after release / blank after run (us) | | 19.6 / 24.9 | 23.6 / 36.2 | 15.1 / 15.4 | wake |
| data low after pd is asserted (us) | | 0.17 | 0.25 | 0.15 | wake |
| active supply current (uA) | 80 | 24.1 | | | supply |
| power-down current (uA) | 0.5 | | | 0.036 | supply |
| smallest phase margin (VCM follower in the receiver, rectifier input loop and servo, deg) | 45 | 56.4 | 66.3 | 53.0 | stability |
| VCM follower phase margin in the receiver (deg) | | 73.3 | 74.2 | 72.4 | stability |
| VCM output impedance at 125 kHz (Ohm) | | 82 | 118 | 62 | stability |
| bias settling after release, ramp or dip (us) | 20 | 7.0 | 10.1 | 5.1 | startup |
| model f0 against the extracted core at code 8 (%) | 3 | 1.18 | 0.98 | 1.42 | model |
| pattern at 3 mV on the model, bit errors (stretch) | 0 | 8 | | | model |

f0, Q and rejection at the corner are measured on the filter with its bias, and the code is searched on the whole
receiver with its coil. The trim law is (16 + code)/23. gm R of D2's X pair (gmr bench) has no row and is not run
by sign-off.

The threshold bench of the same run (20 mismatch samples at each corner, filter core extracted) gave a value in
every sample, with no idle toggle and no stop, and no trim search took ngspice's transient fallback. Each typical
and slow sample ran its ramp a second time at 125 C with its code held (rows threshold_hot and idle_toggles_hot):

| corner | coil-referred threshold at 125 kHz (mV) | trim codes chosen | idle toggles |
|---|---|---|---|
| tt, 27 C | 4.09 to 5.05 | 7 and 8 | 0 in every sample |
| tt, 125 C | 4.19 to 4.87 | 7 and 8 | 0 in every sample |
| slow, -40 C | 4.08 to 5.07 | 11 to 14 | 0 in every sample |
| slow, 125 C | 4.12 to 4.88 | 11 to 14 | 0 in every sample |
| fast, 125 C | 4.10 to 5.77 | 2 to 4 | 0 in every sample |

The specification's limit is 2 to 6 mV. The nominal parts at the other crossings of temperature and supply, run by
hand on the extracted core, lie between 4.27 and 4.63 mV (doc/design_notes.rst, Threshold above 6 mV with slow
parts at 125 C).

The wake bench releases each run twice: the carrier run again after 20 us of power-down while data is high, the
idle run after 20 us of power-down that starts 30 us into its first release. The wake time and the idle edges are
the worse of the two releases.

The model and correlator rows come from `signoff sim signoff/hoist_wake.toml logic` on a32523e, because the logic
bench of the .ci/run printed no value:

| figure | limit | result | bench |
|---|---|---|---|
| failed checks of the correlator testbench (41 cases: the word at eight start phases at nominal, 40% wide and 40% narrow lone pulses; eight flipped bits, seven rotations, idle, a held carrier) | 0 | 0 | logic |
| wake after the word reaches data (bits) | | 7.77 to 8.29 | logic |
| unknown outputs after reset in Icarus (603 checked clocks) | 0 | 0 | logic |
| routing, DRC, antenna, slew, capacitance and fanout violations after the flow | 0 | 0 | flow |
| worst setup / hold slack, slow and fast Liberty, 5% derate (ns) | 0 | 12499 / 0.123 | flow |

The correlator testbench drives the coil and the Verilog-A model at its typical parameters. The flow places and
routes 226 standard cells, 64 of them flip-flops, on a 138 um square die. In the .ci/run the planted faults
skip_trim_search (wake bench), short_zero_resistor (stability bench), startup_injector_phase (startup bench),
correlator_bit_order (logic bench) and schematic_cap_edited (model bench), and the core's layout fault
tail_via_missing, were caught. The tests passed (272). The whole of .ci/run took 5192 s (86.5 minutes) on 8 cores
with nothing else running: 3751 s for the receiver's rows, 1402 s for its planted faults, and 2423 s for the core's
rows beside them.

The recorded runs outside sign-off are in runs/. Except for the operating-point record, they were made on the
netlists of commit 2c983c6, before the slicer's NOR stack was reordered and before the park timer, the injector hold
and the servo range hold were added, and they were not rerun on later netlists, the threshold current of a2eb52b included; the stability
rows of runs/crossings.md come from the former bench, which loaded a copy of the VCM follower with 20 pF. They hold the crossings of
process, passives, temperature and supply (runs/crossings.md, every row met at all four, the wake bench's idle
release included) and the design review's runs (runs/review.md: R2, R3, R7 and the bursts at slow and fast passed;
R5, the pattern on samples 1 to 9 and the nominal part, passed at tt and fast, and failed at slow because sample 1
stopped with 'timestep too small' at 458.49 us, the other slow parts within 23.6 %). On the netlists of f3ce69e, R5 at
slow ran every part to its end with 0 bit errors and a worst pulse-width error of 22.95 % in sample 9 (signoff sim
of the review configuration at slow, samples 1 to 9 and nominal), but runs/review.md has not been regenerated. The receiver's operating point at every trim code (runs/receiver_op.md) was
recorded on the netlists of 81e3f0a, whose circuits are those of f3ce69e apart from the slicer. The model against
the transistors at tt is in runs/model_check.md, and the f0 sweep over temperature and supply and the pattern trace
of the datasheet in runs/datasheet_runs.md.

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

`signoff run signoff/filter_core.toml` in the .ci/run of commit d9692dd (fresh clone) ended SIGNOFF PASS, and the
figures below are from that run, each at the corner's own temperature and at the supply named.

| check or row | limit | result |
|---|---|---|
| DRC, kit's KLayout deck on one thread | 0 errors | 0 |
| LVS, Magic extraction and netgen | match | match |
| LU.b and wide-line spacing, layout/rules.py | 0 violations | 0 |
| MOS instances in the extraction, layout/count.py | 500 | 461 |
| planted fault tail_via_missing (tests/faults/) | caught | caught by LVS |
| core area | | 339,240 um2 |

| core_q, extracted core at code 8, nominal sample | tt | slow | fast |
|---|---|---|---|
| Q at 2.7 V / 3.6 V | 5.84 / 5.81 | 5.52 / 5.50 | 6.56 / 6.52 |
| f0 at 2.7 V / 3.6 V (kHz) | 128.9 / 129.1 | 107.3 / 107.5 | 155.9 / 156.3 |
| peak gain at 2.7 V / 3.6 V | 0.902 / 0.898 | 0.893 / 0.890 | 0.959 / 0.956 |

| core_q_mismatch, 20 samples at the corner's supply | tt | slow | fast |
|---|---|---|---|
| Q mean / sigma | 5.748 / 0.253 | 5.440 / 0.282 | 6.467 / 0.238 |
| mean minus and plus three sigma (limit 4.5 to 7.5) | 4.99 to 6.51 | 4.59 to 6.29 | 5.75 to 7.18 |
| lowest and highest sample | 5.05 to 6.13 | 4.67 to 5.89 | 5.81 to 6.80 |

The limits of core_q are the specification's 4 to 8, and core_q_mismatch is the project's row for the spread over
mismatch. The nominal Q rises from slow to fast with the untrimmed f0 (107 to 156 kHz), because the loop's excess
phase grows with f0 over the mirror poles, so at fast it lies 0.8 above the plan's centre of 5.5 (signoff/pending,
q_centre).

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

The correlator (rtl/correlator.sv) runs from VDDD:

| port | direction | width | function |
|---|---|---|---|
| clock | in | 1 | 64 kHz sample clock, rising edge |
| reset_n | in | 1 | asynchronous reset, low asserted; clears the synchroniser, the 64-sample history and wake. Release it away from a rising clock edge. |
| data | in | 1 | the receiver's data, asynchronous, through a two-stage synchroniser |
| pattern[7:0] | in | 8 | wake word, pattern[7] sent first (10110010 is 8'hB2); change it only in reset or while clear is high |
| clear | in | 1 | synchronous, high asserted; empties the history and drops wake at the next rising edge |
| wake | out | 1 | set at the first clock where the last eight decided bits equal pattern, held until clear or reset |

The last 64 samples are kept, and each bit is the majority of samples 3, 4 and 5 of its eight. The word is
compared at every clock, so the bit boundaries are found without a counter aligned to reset. The pattern 8'h00
matches idle and 8'hFF a held carrier.

The blocks keep the ports of the architecture with these changes. The conveyor has a vcm port, because its O stage
and references need the filter ground. Its X stage is a weak-inversion PMOS pair whose output current is conveyed
to X, Z and ZC; this holds as a conveyor only while X sits on vcm, which every instance does. The VCM follower is a
cell of its own (vcmbuf), and the stability bench opens its loop at its inn pin inside the whole receiver, at the
trimmed code. Every bias output sources its current from vdd into a diode of the consumer, except ith, which ends
on the slicer's reference resistor. D1's rectifier drive, a subcircuit of its own beside D1 fed from D1's O-stage
mirror gates, carries 24 units of the O+ stage (48.5 uS from BP to iop at 125 kHz at tt) to the rectifier, while D2
and D3 keep unit O stages.

## Use

The project needs the sign-off tool `signoff`, installed on the machine, as well as ngspice 45 with d_cosim, the IHP
SG13G2 kit under `$PDK_ROOT`, OpenVAF, Icarus Verilog, Yosys, OpenROAD with its flow under `$FLOW_HOME`, KLayout,
Magic, netgen and Python 3 with numpy, matplotlib, pytest, gdstk and klayout. Only a `signoff run` whose last line reads `SIGNOFF PASS` is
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
| `make nodeset` | rewrites benches/search_nodeset.inc, the starting point of every trim-search sweep, from the cells of a sign-off run (`CELLS=FILE`, default the supply bench at tt); run it after a change to a netlist |
| `make review` | runs the design review's recorded runs of runs/review.toml into runs/review.md |
| `make model` | fits the Verilog-A model at `CORNER` with the model bench and compiles it with OpenVAF into build/model |
| `make logic` | runs the correlator's testbench with the model and its reset test in Icarus, then the OpenROAD flow |
| `make datasheet` | regenerates doc/datasheet.md and its plots from the sign-off run in build/ (`RUN=DIR` names another build tree); it needs a finished `signoff run` of both configurations |

`.ci/run` installs what it needs and checks for the tools that the benches call (ngspice, OpenVAF, Icarus, Yosys,
OpenROAD with the flow under `$FLOW_HOME`, KLayout, Magic, netgen), builds the tables and sizes, draws the filter
core (`make gds`), compiles the model, runs `signoff run` on every configuration in signoff/, regenerates the
datasheet from that run, runs `make test` and prints signoff/pending and its time.

## Files

| folder | contents |
|---|---|
| ip/ | one hand-written subcircuit a file: dvcccta, filter_core, bias, vcmbuf, rectifier, slicer, levelshift, pdnet, receiver; the widths of the devices in design/targets.toml are written by design/size.py |
| benches/ | the sign-off benches: ngspice decks, the bandpass, core, model, logic and flow commands, the coil model and the trim search |
| model/ | the Verilog-A model of the receiver |
| rtl/, tb/ | the correlator and its reset test |
| flow/ | the OpenROAD flow script of the correlator, its configuration and constraints |
| measure/ | f0, Q, pulse, threshold, wake, model fit, noise, correlator and flow measurement code |
| design/ | gm/ID tables and sizing |
| layout/ | the gdstk script of the filter core, the LU.b and wide-line spacing measurement, the MOS count, the layout picture |
| signoff/ | sign-off configuration, the copy of the locked limits, and the pending list |
| doc/ | datasheet (generated by doc/datasheet.py from doc/datasheet.in.md), its plots, design review, design notes and the layout picture |
| runs/ | the recorded runs outside sign-off (crossings, design review runs, bursts, receiver operating point) with their scripts, configurations and records |
| tests/ | pytest tests of the measurement code, sizes and rule measurement, and the planted faults |
