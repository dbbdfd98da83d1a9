# hoist-wake 125 kHz wake-up receiver

hoist-wake is a low-frequency wake-up receiver macro for IHP SG13G2, built on sg13_hv MOS, rppd resistors and
cap_cmim capacitors. It listens on a resonant pickup coil, passes a 125 kHz on-off-keyed carrier through a
current-mode KHN bandpass biquad, rectifies the band-pass current and slices its envelope against a threshold
with hysteresis. The sliced data is delivered on the 1.2 V logic supply within 100 us of leaving power-down. The
macro runs from 2.7 V to 3.6 V over -40 C to 125 C.

The filter is made of three differential-voltage current-controlled conveyor transconductance amplifiers (DVCCCTA)
and two 10 pF MIM capacitors. Its centre frequency is set by the conveyors' X resistances, which track rppd, and
is trimmed once per part by a 4-bit code that scales every bias current together, so the trim moves f0 and leaves
Q, the peak gain and the coil-referred threshold alone. A power-down network parks every node and sequences the
release.

## Block diagram

```
 coil --inp/inn--> FILTER CORE --iop--> RECTIFIER --|i|--> SLICER --data--> correlator (VDDD)
                   3 DVCCCTA, C1, C2                       ith, 10 % hysteresis
                        ^ ib1, ib2, vcm        ^ ibr          ^ ith, ibs
                   BIAS: beta multiplier on rppd, start-up, ith, 4-bit trim, VCM follower, bgood
                   PDNET: level shifters for pd and trim, run after bgood, park timer, blank timer
```

| Block | Function |
|---|---|
| Filter core | KHN biquad of D1 (input and damping), D2 (second integrator) and D3 (loop feedback), with C1 from BP and C2 from LP to VCM, and a 24-unit copy of D1's damping current to the rectifier (iop) |
| Bias | beta multiplier on rppd with its pair in weak inversion, continuous start-up, threshold current ith that falls with temperature like the signal path, 4-bit trim mirrors, VCM divider and follower, bgood |
| Rectifier | current-mode full-wave rectifier with a servo that removes DC below about 20 kHz |
| Slicer | envelope node with a 10 us time constant, continuous-time comparator against ith with 10% hysteresis, blank timer, output shifted to VDDD |
| Power-down network | level shifters for pd and trim, run once bgood is high, park switches |

The filter core is the drawn block. Every bench that contains the filter simulates the core as extracted from its
layout, with the other blocks as schematics.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| inp, inn | analog input | VDD, common mode at VDD/2 | coil terminals, 2.4 MOhm from each to VCM |
| pd_lv | digital input | VDDD | power-down, high asserted |
| trim_lv0 to trim_lv3 | digital input | VDDD | trim code, trim_lv3 the most significant bit |
| data | digital output | VDDD | sliced carrier envelope, high while the carrier is present |
| vdd | supply | 2.7 V to 3.6 V | analog supply |
| vddd | supply | 1.08 V to 1.32 V | logic supply of the level shifters and the data driver |
| vss | ground | 0 V | ground of both supplies |

The trim inputs are static. The code is applied before pd_lv is released and is held while the part listens.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 2.7 | 3.3 | 3.6 | V |
| VDDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 125 | C |
| Carrier frequency | | 125 | | kHz |
| Data rate, on-off keyed | | 8 | | kbit/s |
| Load on data | | 10 | | fF |

The coil is 2.4 mH with 94.2 Ohm in series and 675 pF across its terminals, a Q of 20 at 125 kHz. The carrier is
given as the steady-state peak voltage across the coil terminals. The test pattern is 10110010 at 8 kbit/s.

Every characteristic is taken at these corners. Mismatch runs use 20 fixed-seed samples at each corner.

{{ corners }}

## Electrical characteristics

The figures come from {{ source }}. Netlist "extracted core" means that the bench simulated the filter core as
extracted by Magic (capacitance only) with every other block as its schematic, and "schematic" means that the
bench holds no filter core. Min and max are taken over the three corners, over both supplies where a row runs at
2.7 V and 3.6 V, and over the mismatch samples. Typ is the tt corner, as the mean of its values for a row with a
window and as its worst value for a row with one bound.

{{ characteristics }}

The specification sets the active current at tt and the power-down current at fast, 3.6 V and 125 C, so those
rows have one corner. Quality factor rows are taken at the reset code 8, untrimmed. The core rows come from the
filter core's own configuration, which simulates the extracted core with its bias as schematic.

### Figures at each corner

Where a bench runs at both supplies, the cell gives 2.7 V / 3.6 V. Mismatch rows give the lowest to the highest
sample, with the number of samples.

{{ by_corner }}

### Detection threshold over mismatch

The threshold is measured on the whole receiver with its coil, and each sample searches its own trim code. After
blank the input is held idle for at least 100 us while slicer edges are counted. The carrier at the coil then rises
by 0.04 mV a microsecond until data rises, and the threshold is the carrier's peak at the coil at that moment, taken
back by the delay of the filter and the envelope. Each typical and slow sample is run a second time at 125 C with
its code held, because the threshold is highest with slow transistors when hot.

{{ threshold }}

![Detection threshold at the coil over 20 mismatch samples at each corner and at 125 C](threshold_mismatch.png)

## Filter response

The band-pass response below is the voltage at BP over the differential coil voltage, at the code that each
corner chose, at 2.7 V (solid) and 3.6 V (dashed). The grey lines mark 125 kHz and 250 kHz.

![Band-pass response after trim at tt, slow and fast](bandpass_response.png)

## Trim

The code sets the trim mirrors of the bias to (16 + code)/23 of its core current, from 0.70 at code 0 to 1.35 at
code 15, and every filter current and the trimmed part of ith follow. f0 follows the current with the exponent
given below, which is taken from the responses at codes 0 and 15 at 27 C and 3.3 V. At the reset code 0.64 of ith
does not follow the code (tt, schematic bias, design notes), which holds the coil-referred threshold of slow and
fast parts together. The reset code is 8.

{{ trim }}

Each part is trimmed once at 27 C and 3.3 V, powered and listening with no carrier:

1. The band-pass response is measured at code 8, and f0 is taken as the geometric mean of its -3 dB points.
2. The next code is predicted from the trim law.
3. The search steps one code at a time toward 125 kHz until the neighbour on that side has been measured, or
   until the trim law, with its exponent fitted to the two nearest measured codes, puts that neighbour at least
   1.25 kHz further from 125 kHz than the best code so far.
4. The code whose f0 lies closest to 125 kHz is kept, usually after two or three measurements.

The code is then held over temperature and supply.

### f0 over temperature and supply after trim

{{ drift }}

![f0 after trim over temperature at 2.7 V and 3.6 V, and over supply at 27 C](f0_after_trim.png)

These figures are a recorded run outside sign-off ({{ record }}), made on the filter with its bias and the
extracted core, at the code that the search found at 27 C and 3.3 V.

## Power-down and wake-up

While pd_lv is high every current source is off, VCM is held at VSS, BP, LP and HP are held to VCM, the envelope
node is held at VSS and data is held low. No node floats. The supply current is then the power-down current of
the characteristics.

On release the bias starts first and VCM rises, carrying both capacitors with it. run releases the filter once
bgood says that the bias is up and VCM lies within a window of its divider tap. A trickle timer from pd releases
it 45 to 105 us after release at the latest, long after run, so the filter's park has no loop through VCM at DC. The envelope node and data stay
held until blank ends, which is timed by a copy of the slicer's bias current ramping a MIM capacitor against a
reference from the threshold current, so blank lengthens where the envelope path is slow. With the carrier already
present, data rises at the first valid envelope after blank.

Asserting pd_lv at any moment parks every block again through the same starved drivers, and data falls within
a fraction of a microsecond. A release after a short power-down follows the same sequence as the first. The wake
bench releases each of its runs twice: the carrier run is parked again for 20 us while data is high, and the idle
run for 20 us while its release sequence is still under way, 30 us after the first release. The wake-up time and
the glitch count of the characteristics are the worse of the two releases.

{{ timing }}

The startup bench drives the bias block with its VCM follower, and the wake bench the whole receiver with its coil, both at the
corner's own supply and temperature.

## Pattern reception

The pattern below is 10110010 at 8 kbit/s from 10 mV peak at the coil, with one bit after the word. The coil
voltage (its peak over each carrier cycle), the envelope node and the threshold node ith come from a recorded run
at tt ({{ trace }}). The data traces at tt, slow and fast come from the pattern bench of the sign-off run. The
dotted lines mark the bit edges.

![Coil voltage, envelope and data for the pattern 10110010](pattern_waveform.png)

## Filter core layout

The core is drawn with the kit's PCells, placed and wired by script on a fixed track plan. Each conveyor is one
cell placed three times in the same orientation, its X and O pairs in common centroid with dummies at the ends,
and C1 and C2 are four units each on one common-centroid row.

![Layout of the filter core](filter_core_layout.png)

{{ core }}

## Verilog-A model

The model is the same biquad written as two integrators with tanh-limited transconductances, a smooth full-wave
rectifier with an offset, a first-order envelope and a slicer whose hysteresis is a fast continuous state, with no
events. Its f0, Q, gain, rectifier offset and slicer thresholds are taken from the schematic block benches at the
same corner, and its f0 is compared with the extracted core at the same corner and trim code.

{{ model }}

## Wake-pattern correlator

The correlator is a synthesisable SystemVerilog block on sg13g2_stdcell at VDDD, clocked at 64 kHz. It samples
data through a two-stage synchroniser, decides each bit from its samples and raises wake when the last eight bits
equal its pattern input. Its self-checking bench and an Icarus reset test run around the model, and the block is
placed and routed by the kit's OpenROAD flow with slack taken at the slow and fast corners with a 5% derate.

{{ logic }}
