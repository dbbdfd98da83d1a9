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

Hand runs (`make sim`) of this version, schematic, at the corner's own supply and temperature:

| figure | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| pattern bit errors, 10 mV at the coil | 0 | 0 | 0 | 0 | pattern |
| largest pulse-width error | 40 % | 5.5 % | 7.1 % | 38.0 % | pattern |
| trim code found at 27 C, 3.3 V | | 9 | 15 | 6 | pattern |
| wake time after release, carrier present | 100 us | 71.5 | | 64.3 | wake |
| slicer edges after an idle release | 0 | 0 | | 2 | wake |
| active supply current | 80 uA | 20.3 | | 25.1 | supply |
| power-down current, both supplies | 0.5 uA | 0.0002 | | 0.048 | supply |
| VCM follower phase margin | 45 deg | 49.7 | | | stability |
| bias settling after release or ramp | 20 us | 8.8 | | | startup |

The bandpass bench on the schematic of the filter core (signoff sim, tt, 3.3 V) gives f0 126.1 kHz at code 8,
Q 5.43 from the band-pass response (5.23 from the low-pass and 5.41 from the high-pass), a peak gain of 0.90 and
18.3 dB of rejection at 250 kHz; that run was made before the trim law and ib1_1 were changed. The whole
`signoff run` and its verdict are recorded by CI; rows that it finds unmet are in `signoff/pending`.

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
