Design notes
============

Each entry is a design failure met while the blocks were built, with its cause and the fix. Figures are from
schematic simulations at the corner named. Those in the filter and bias entries come from block benches run while
sizing, which are not kept; those in the receiver entries name their bench.

Filter
------

Conveyor pairs in moderate inversion
   The first X and O pairs (20 um / 2 um) ran D2 and D3 at gm/ID 21 against 24.5 in D1, which gave f0 99 kHz,
   Q 6.7 and A0 1.21 at typical. The pairs were widened to 80 um / 1 um, so every instance sits near gm/ID 25,
   and the X tail was set to 17/4 of ib1.

Excess phase raises Q
   Each conveyor lags about 1.4 degrees at 125 kHz from its mirror poles, a loop excess phase near 0.048. With gm1
   set to the ideal 1/(Q R) this took Q above 6.6. The O tail was raised to 9/7 of ib2, and O+ cut to 26 units to
   keep about 43 uS at iop.

Peak gain above its window
   A0 equals Q Rx2/Rx1, so with ib1_1 at 20 nA it was 0.88 at typical and 0.92 at fast. ib1_1 was lowered to
   17.5 nA in the bias block, which centres A0 at 0.80.

Mirror copies follow their drain voltage
   The hv NMOS at L = 2 um changes its current by 6 to 9% per volt, and the X and O copies of the conveyor sat at
   drain voltages far from their diodes', so xm9 carried 14% more than its diode. With no mismatch at typical BP
   sat 2.58 mV below VCM and iop carried -40 nA of DC (bandpass bench under signoff sim, tt). Every NMOS copy of the
   X and O stages now sits under a cascode biased by two stacked diodes from one tail unit, which holds the
   copy's drain at the diode's own V_GS. BP then sits 0.27 mV below VCM and iop carries -3.7 nA.

Trim centre moved by the cascodes
   With the cascodes the X stages convey more of their current and f0 at code 8 fell by about 10%, so on the bias
   then in place the typical part chose code 11 (code 0 82.5 kHz, code 15 142.0 kHz, bandpass bench under signoff
   sim, tt). The trim law was re-centred with the new bias.

Random offset at the rectifier input
   Over 16 mismatch seeds at typical, with the cascodes in, BP sat within a sigma of about 4 mV of VCM (largest
   10 mV) and iop carried a DC sigma of about 250 nA (-359 to +525 nA), from the O stage's single-unit mirrors
   ahead of the 26-unit O+ copy and from the BP offset times 43 uS. These figures come from an operating-point
   sweep of the bandpass circuit over seeds that is not kept. The rectifier servo is sized for a range above five
   sigma of this, about 1.3 uA.

Rectifier copy in every conveyor
   Every conveyor carried the 26-unit O+ copy that only D1 drives into the rectifier, 78 fingers and about 4 to
   5 uA of the 27 uA in each of D2 and D3. The copy is now a subcircuit of its own (rectifier_drive) beside D1,
   fed from D1's O-stage mirror gates through three ports of the conveyor cell, and D2 and D3 keep unit O stages
   in the dvcccta wrapper. Its left half is taken from odown into a diode of its own, because 24 units hanging on
   oleft would put a pole near 250 kHz into the damping path. 24 units hold the band-pass to iop transconductance
   at 125 kHz within 2.5% of its former value (48.5, 43.4 and 53.3 uS at tt, slow and fast, core bench of the
   extracted core at 3.6 V).

Mirrors of gm1 near weak inversion
   The conveyor's X- and O-stage mirrors, through which gm1 and R reach BP, ran near weak inversion at about
   77 nA, so Q spread with a sigma of 0.46 over 20 extracted samples at fast. The X-stage mirrors now run at
   gm/ID 8 (NMOS at L = 4 um, PMOS at L = 2 um) and the O-stage mirrors at L = 20 um (NMOS) and 8 um (PMOS), each
   a single long device where it was a series stack. With the small gates of these mirrors (about 6 fF) the
   extracted Q first read 7.86 against 5.28 on the schematic, because about 30 fF of wiring then set the mirror
   poles, and the 10.5 fF between xleft and xright counts twice. The mirror-node tracks and columns are now spaced
   (xleft from 34.5 to 25.7 fF, D1's odown from 99 to 74 fF), the O stage is drawn lowest, and the O tail ratio
   is sized on the extracted core.

Q rises with the untrimmed f0
   At the reset code the untrimmed f0 runs from about 107 kHz at slow to 156 kHz at fast, and each parasitic
   pole of the loop lowers 1/Q by about f0/f_p, while the strong-inversion mirror poles move only with the square
   root of current and mobility. On the extracted core the excess-phase term is about 0.07 at tt, of which the
   wiring on D2 and D3's X-stage mirror nodes takes 0.024 and that on D1's O-stage nodes 0.0175 (core bench on
   copies of the extracted netlist with those capacitors left out). The term also multiplies the relative
   mismatch of gm1 R by about 1.4. O-stage NMOS at L = 10 um narrowed the corners (Q 5.35, 5.57 and 6.03 at
   slow, tt and fast) but raised sigma at slow to 0.43, and was not kept. The O tail ratio 3.46/2.45 places Q
   between the slow and fast mismatch edges, at 5.52, 5.84 and 6.56 at 2.7 V (core bench, extracted, nominal
   sample), so the nominal Q at fast stays 0.76 above 5.5. This is open (signoff/pending).

Bias
----

Master current low
   The first beta multiplier gave 85.8 nA instead of 100 nA, because the hand estimate left out the weak-inversion
   slope and body effect of the multiple device. The core resistor was shortened from 1396 um to 1200 um.

Threshold current not flat
   ith was 170 nA and fell slightly with temperature, because the V_GS/R part was too large. Its resistor was raised
   from 1.3 MOhm to 1.6 MOhm, which gives 150 nA within 1.1% from -40 C to 125 C.

Threshold above 6 mV with slow parts at 125 C
   With ith flat, the coil-referred threshold rose by 0.15 to 0.2% a kelvin with the code held, because the gain
   from the coil to the envelope falls when hot (BP over the coil voltage alone fell from 0.920 at -40 C to 0.816
   at 125 C for the slow part at 2.7 V). The threshold bench's run at 125 C (threshold_hot) read 6.163 and 6.035 mV
   in slow samples 1 and 2 (signoff sim at slow, extracted core), where the same samples read 4.900 mV at -40 C.
   A first mend gave ith three quarters of the V_GS/R current in place of half, half the former PTAT share and an
   output 14% narrower (40c4936). The threshold then fell slightly with temperature, 4.747 and 4.725 mV at slow and
   -40 C, 4.598 and 4.548 mV at 125 C, but the spread between the processes stayed: fast samples read 3.626 and
   3.589 mV, and the pattern bench at fast read a pulse-width error of 31.41% against 6.63% before (a low
   threshold stretches a '1', as in review finding G6). Much of that spread is the trim's. The code is 12 at slow
   and 3 at fast, and a fully trimmed ith scaled with it by (16 + code)/23. Part of ith is now an untrimmed copy
   of a third of the V_GS/R current, and the trimmed part takes 0.15 of it beside the PTAT share, through half the
   former output. With the extracted core (signoff sim, samples 1 and 2, whose mismatch draws moved with the five
   new devices) slow reads 4.534 and 5.032 mV at -40 C and 4.433 and 4.865 mV at 125 C, tt 4.548 and 4.740 mV
   (4.538 and 4.548 mV at 125 C) and fast 4.395 and 4.838 mV, with no idle toggle. The pattern bench at fast reads
   a pulse-width error of 14.06%, the wake bench at fast 52.41 us with no glitch, and blank at fast ends at 40.1 to
   40.8 us. The nominal parts at the crossings, by signoff sim with --at temp and vdd on the extracted core and the
   threshold bench of 2511da0 (one ramp of 0.02 mV/us at steps of 0.1 us):

   ====================  =========  =========  =========
   part                  -40 C      27 C       125 C
   ====================  =========  =========  =========
   slow, 2.7 V           4.421 mV   4.490 mV   4.346 mV
   slow, 3.6 V           4.272 mV
   tt, 3.3 V             4.420 mV   4.572 mV   4.634 mV
   fast, 3.6 V           4.552 mV   4.558 mV   4.320 mV
   fast, 2.7 V                                 4.326 mV
   ====================  =========  =========  =========

   Mismatch samples 1 to 3 on the same bench read 4.301, 4.785 and 4.793 mV at fast and 125 C, 4.700, 4.876 and
   4.395 mV at fast and -40 C (3.6 V), and 4.471 and 4.477 mV (samples 1 and 2) at tt and 125 C. ith itself, on
   the bias alone with the slicer's reference resistors as its load, falls by 8.5% at slow, 11.4% at tt and 14.1% at
   fast from -40 C to 125 C, where the flat design rose by 13.5 to 15.6%. No run showed an idle toggle. The other
   crossings were not run.
   In a hand run of the bias alone at tt, 27 C and 3.3 V (schematic, the gmr bench's loads), the untrimmed part gives
   109.8 nA of ith at every code, and the trimmed part 40.6, 60.8 and 78.6 nA at codes 0, 8 and 15, so 0.73, 0.64
   and 0.58 of ith do not follow the code.

VCM buffer margin
   The first VCM buffer had 17 degrees of phase margin and 439 Ohm at 125 kHz, because the pole at its folding
   node sat near the crossover. The currents were doubled, the pair and mirror made short and narrow, and the
   zero network changed to 156 kOhm and 1 pF, giving 46 to 50 degrees.

VCM follower margin in the receiver
   The zero network of the follower (260 kOhm and 0.66 pF at x) was sized on a bench that opened a second copy of
   the follower with 20 pF on its output. In the receiver vcm carries only the X returns of the conveyors and the
   bottom plates of C1 and C2, so the loop gain stayed near 20 dB above the zero and crossed at 22 to 26 MHz on
   the poles of x and vcm: 32.3, 32.4 and 32.5 degrees at tt, slow and fast (stability bench with the loop opened
   at the follower's inn pin in the whole receiver, trimmed code, extracted core, double injection). In hand runs
   at tt, code 7, 20 pF added on vcm gave 52.8 degrees and 5 pF gave 40.0; 130 kOhm gave 45.6; 1 pF and 2 pF at x
   raised vcm's impedance at 125 kHz to 104 and 170 Ohm. rz is now 50 kOhm with the same 0.66 pF, so the loop
   rolls off at -20 dB a decade from 30 kHz to the crossing and the zero near 5 MHz holds the phase there: 72.4 to
   74.2 degrees at 14.6 to 17.6 MHz, and 62 to 118 Ohm at 125 kHz, at tt, slow and fast (stability bench in the
   .ci/run of 98f86eb, extracted core). Hand runs of the same deck at slow and fast with the other supply, at the
   other temperature and with the other passives gave 71.7 to 75.3 degrees and at most 127 Ohm.

bgood before the bias
   bgood rose 0.16 us after release, because the buffer charged vcm faster than the divider taps rose, so the
   window passed against an unsettled reference. A 10 nA into 0.1 pF delay only moved it to 2 to 11 us, because
   the start-up kick drove the core to 8.5 times its final current. The kick was weakened, its release made
   stronger, and bgood now waits on a delay charged from the flat current into 0.15 pF and held by a latch that
   pd and the kick reset. bgood then rises 16 to 25 us after release.

VCM output impedance
   The first two-stage VCM buffer gave 305 to 503 Ohm at 125 kHz and drew 8 uA. It was replaced by a
   flipped-voltage follower with a slow gate-correction loop, which gives 104 to 208 Ohm at 4.9 uA. With 1 uA
   drawn out of vcm the shunt device is starved and the impedance rises to 471 Ohm at slow.

Trim range short at slow
   With a trim factor of (22 + code)/30 the highest code reached 124.4 kHz at the slow corner (27 C, 3.3 V), below
   125 kHz. The trim mirrors were changed to 20 fixed units out of 28, so the factor is (20 + code)/28, from 0.714
   to 1.25.

f0 drift over temperature and supply
   On the NMOS weak-inversion core, D2's X-pair gm at tt and code 8 was 7.1% higher at -40 C and 8.7% lower at
   125 C than at 27 C, and its X tail rose 8.9% from 2.7 V to 3.6 V. The core pair was NMOS while the conveyor
   pairs are hv PMOS, so the slope factors did not cancel in gm R, and no mirror held its drain against VDD. The
   core is now an hv PMOS beta multiplier at l = 1 um and the X pair's current density, with both halves under
   cascodes. Every mirror between the core and a conveyor tail is a series stack of long devices in strong
   inversion under a cascode, inside the bias and in the conveyor (xm1 to xm4, xm17 to xm20). The gmr bench at
   tt then gives gm R of 1.867, 1.883 and 1.899 at -40, 27 and 125 C (1.67%), and 1.881 and 1.884 at 2.7 V and
   3.6 V (0.19%).

Start-up only on the pd edge
   The capacitor kick of the first core left the zero-current state as a DC solution. The start-up now compares a
   copy of the core current with a leaker biased from the VCM divider and pulls the cascode gates down whenever
   the copy is missing. A plain operating point of the whole receiver (receiver_op, tt, code 8) finds bgood and
   run high, VCM at 0.4996 VDD and 25.9 uA, and the startup bench at tt recovers from a 1 us dip to 1.5 V in
   2.0 us with pd held low.

No operating point without the power-on transient
   Without optran, the bias with three conveyors at tt and -40 C failed Newton, gmin stepping and source
   stepping, although each part alone converged. With rshunt at 1e12 Ohm in the simulator options (3.6 pA a
   node at 3.6 V) dynamic gmin stepping completes at tt, slow and fast. The cause is not proven. The inner nodes
   of the series stacks are the suspects, because they have no DC path but the channels of their own stack.

ib1_1 above its ratio
   The 0.42 um wide units of the ib1_1 output gave 25.4 nA where their width ratio gives 20.8 nA, and A0 rose
   to 0.90. The output is now four 0.84 um units in series under a cascode, which gives A0 of 0.79 at tt.

Trim centre after the cascoded conveyor copies
   The cascoded NMOS copies of the conveyor lowered f0 at code 8 by about 10%, and the typical part chose
   code 11. With the new core at 356 nA the typical part chose code 7 at 123.2 kHz. The core resistor was
   shortened from 460 um to 452 um, so that code 7 gives 125.4 kHz. The law (23 + code)/31 then reaches 0.767 and
   1.267 times the typical f0, and its largest half step is 2.2% at code 0. Slow chooses code 13 and fast code 1.

No operating point at slow, 3.6 V and code 8
   At slow (ss, -40 C) and 3.6 V the bandpass bench read Q 13.1 at code 8, while code 13 gave 5.1. Newton, gmin
   stepping and source stepping failed at code 8, and ngspice's own 10 us transient operating point left VCM at
   1.2 V with the filter parked. The solution turns NaN during gmin stepping. The same circuit converges at
   3.3 V, at code 13, with run held high, or without the level shifters, and a steering switch on every trim
   bit did not help. It also converges when the blank timer's rppd resistor in the power-down network is
   replaced by an ideal 2.12 MOhm, and that resistor is the one device that reports voltages above its model's
   vmax while both its ends sit at VDD. A plain operating point of the whole receiver fails in the same way at
   slow and 3.6 V (receiver_op), while slow at 2.7 V and fast at 3.6 V converge. With the extracted filter core
   the bandpass bench at the same corner converged and read Q 5.54. The blank timer now precharges its
   capacitor to VDD and discharges it through a switch into the resistor, and the bgood delay does the same, so
   both resistors idle at VSS in every state. The bandpass bench at slow then read Q 5.54 at 2.7 V and 3.6 V at
   code 8 on the extracted core (signoff sim, slow, nominal sample). The plain operating point of the whole
   receiver on the schematic at slow and 3.6 V still fails after this change (receiver_op by benches/run.py:
   bgood low, VCM at 0.34 VDD), so that failure has another cause and is open.

Operating point at slow and 3.6 V from the netlist
   After the conveyors' stack nodes were parked (Receiver: Stack nodes of the conveyors), the core bench at
   slow and 3.6 V read no Q: its operating point fell back to ngspice's 10 us transient and the peak left the
   sweep. On the bias, power-down network, VCM follower and filter alone, Newton from the netlist fails at ss,
   -40 C and 3.6 V with gmin from 1e-11 to 1e-13, with or without rshunt, with reltol 1e-3 or with 300
   iterations, and partial nodesets (VCM, bgood, run, the core nodes) did not help. A 60 us transient operating
   point from the same netlist stopped with 'timestep too small' and NaN in the core mirror nodes. A dc sweep
   of the supply from 2.7 V holds the solution at every 50 mV step up to 3.6 V (VCM 0.4996 VDD, bgood high).
   The bandpass and core benches now run that sweep first and start the corner's operating point from
   .nodeset values of every node at its end. core_q at slow and 3.6 V then read 5.54 from a plain Newton
   solution (signoff sim of signoff/filter_core.toml, extracted core, nominal sample).

Search and corner disagree in a few mismatch samples
   In 3 of 20 typical mismatch samples of the bandpass bench, the corner run at the trimmed code read a
   different f0 from the search at the same conditions (sample 14 125.0 against 123.0 kHz, 16 126.4 against
   130.4 kHz, 17 126.2 against 126.5 kHz), so the two analyses found different operating points. The other
   17 agree within 0.02 kHz. The cause is not found.

Receiver transients after the bias rebuild
   The supply bench at tt stopped with 'timestep too small' at node pd_lv 4.5 us after release, where the
   inner nodes of the bias's PMOS output stacks rise from near 0 V to VDD. The time of the failure moves
   with any change of options (rshunt on or off, maximum step 0.5 us or 0.2 us), and holding those inner
   nodes at VDD in power-down only moved it to 12 us after release. A run without rshunt went through and
   drew 26.2 uA, but its search fell back to ngspice's transient operating point and chose code 8. In a saved
   pattern run at tt, xbias.cc1 went from 0.26 V to 2.80 V and xbias.ctat_top from 0.39 V to 2.89 V in the last
   five steps before the stop. The earlier attempt had left vpc parked at VSS, so the cascodes stayed on and the
   nodes under them still rose at release. Now vpc is parked at VDD, which turns every PMOS cascode off, and every
   inner node of a PMOS stack except the leaker's is held at VDD in power-down. After that, signoff sim at tt
   in the nominal sample ran every receiver bench through: pattern 0 bit errors and 23.3% width error, wake
   71.6 us with no glitch, supply 27.3 uA active and 0.011 uA in power-down, threshold 3.83 mV with no idle
   toggle. pattern at fast also ran (0 bit errors, 23.6%).

No spare code at slow and fast
   In the sign-off run of 6f11c93 the threshold bench's search chose code 15 in 3 of 20 slow mismatch samples
   and code 0 in 1 of 20 fast samples, so those parts had no code left at that end. The typical samples spread
   over codes 5 to 9, about 6.5% of f0 either side, while the law (23 + code)/31 left the nominal slow part
   (code 13.7 needed) and the nominal fast part (code 1.6) less than two codes from the ends. A range of 0.77 to
   1.27 with no half step above 2.2% can't hold that spread with 16 linear codes. The trim mirrors now have 16
   fixed units over a sink of 23, so the factor is (16 + code)/23, from 0.70 to 1.35 times its value at code 7,
   with its largest half step 3.1% at code 0. The core resistor went from 452 um to 467 um, so that code 7 stays
   at the typical f0, and the rail copy went from 10 to 7 units with its diode scaled to hold vcp. In signoff sim
   of the bandpass bench (nominal sample, filter core extracted) the search chose code 7 (123.4 kHz) at tt, 12
   at slow and 3 at fast, and the trim reaches 71.5 to 136.7 kHz at slow and 106.4 to 203.3 kHz at fast. In the
   sign-off run of 4b0eb88 the threshold bench's searches chose codes 6 to 9 at tt, 11 to 14 at slow and 2 to 4
   at fast over the mismatch samples that finished them (59 of 60).

Start-up leaker and timers after the drawn core
   The stops of the receiver transients at release were traced to the start-up leaker's stack (leak0 to leak5 and
   high), which floated near 0 V in power-down. The stack and sense are now parked at VDD, and the injector is
   opened in power-down by a pdb switch and degenerated by 0.5 MOhm, which limits it to about 4 uA and lets it
   fade as sense falls. The bgood delay is a 25 nA copy of the vcp rail ramping 38 fF against a pair comparator at
   the divider's low tap, reset by the window, and the precharged capacitor with its rppd is gone.

Power-down current through the timer comparators
   The first ramp timers parked each comparator's tail at VDD and its drains at VSS, so with the gates at VSS the
   pair conducted from one park switch into the other, and the startup bench at tt read 72.9 uA in power-down.
   The tails now park at VSS, and the same bench reads 0.0023 uA.

bgood on the supply ramp
   With the ramp-and-comparator delay, bgood fell once during the 1 ms supply ramp at tt and slow, because near
   1.5 V the comparator output sat at 0.74 V while good was low. bgood is now the delayed output gated again by
   good, and the startup bench shows no fall at tt and slow (signoff sim).

Consumers parked until run
   The plan releases the consumers' park switches once the core runs. With the filter, rectifier and slicer parked
   on a signal derived from run, the plain operating point at tt and code 8 failed every stepping method and fell
   back to the transient operating point, and with the slicer alone on it, at code 0. The loop from bgood through
   run back into the park switches adds high-gain stages to the DC solution. pd and pdb now release through
   starved inverters into 1 pF each over about 1 us, every block still parks on them, and only the blank timer
   waits for hold, the output of the run gate ahead of the run driver (signoff/pending).

VCM start sets the run delay
   At slow the core runs 4.7 us after release, vcp settles about 6 us later, and VCM then rises at about 0.2 V/us
   on the follower's 4.5 uA pull-up. VCM charging is most of the delay from release to run (23.6 us at slow).

Injector floating at the pd edge
   With the park timer of branch park, the wake run of the fault skip_trim_search at slow (nominal part, code 8)
   stopped with 'timestep too small' at 480.19 us, 0.19 us after pd rose for the second release. A copy of its
   deck run through ngspice's shared library, with a callback on every rejected step, stopped at the same instant:
   the 65 ns step after the last accepted point failed Newton, and so did every shorter retry. A current source of
   zero with an external value, added to the copy, left the step sequence as it was and gave a callback at every
   Newton iteration, where the voltages of every MOS device of the schematic blocks were read. At the last
   accepted point pdb had fallen to 2.06 V, leaving xstart_switch 0.73 V of gate drive, while sense was still at
   7 mV with the core running, so the injector was off. In the failed step the switch was off by the third Newton
   load, and inject, with no conducting path left, stood at -224 V at the fifth; vgc followed to -34 V at the
   sixth and the rest of the bias after it. A second switch, xstart_hold, now holds inject on vgc while running is
   high, so at the pd edge the injector is on before inject lets go of vgc. It takes the place of the leak0 park,
   which is not needed because high sits at vss in power-down and xstart_leak1 ties leak0 to leak1, so every
   mismatch draw keeps its order. The copy with the hold ran both transients through. A control copy with only the
   leak0 park widened from 0.5 to 0.6 um also ran through, as any change moves the failed iterate, so the
   iteration trace and not the passing run names inject. With the hold and the servo range hold (Receiver, Gmin
   stepping through the slicer's hysteresis) the fault's wake run gave wake 94.13 us at slow and 61.46 us at tt,
   and 1000 us at fast, where its row fails as intended (signoff sim, nominal part). The startup bench with the
   hold settled in 10.13 us at slow and 5.09 us at fast and drew 0.0019 and 0.013 uA in power-down (signoff sim).

Receiver
--------

No operating point in the active state
   ngspice's Newton iteration, gmin stepping and source stepping often fail on the whole receiver with pd low,
   and the result then depends on the order of the runs. Its default fallback, a 10 us transient, ends before
   bgood and run rise, so every ac analysis of the receiver saw a parked filter, and the first trim search chose
   codes from wrong f0 values. Replacing the rectifier by a wire does not cure it. The cause is not found yet.
   The benches now take every operating point that Newton misses from a 250 us power-on transient with a 20 us
   supply ramp (``optran``), and the trim search of the receiver benches runs in the time domain from a
   power-down release, measuring the band-pass response at 112.5 kHz and 137.5 kHz. The bandpass bench, whose
   circuit has no rectifier, slicer or coil, still uses ac analyses. The rebuilt bias starts at DC (Bias:
   Start-up only on the pd edge), so optran is gone and every bench searches its code by .ac.

Fallback operating point of the trim search
   Newton still misses some sweeps of the trim search on the whole receiver, and ngspice's default fallback, a
   10 us transient, leaves VCM low (0.19 VDD at slow and 2.7 V), so the pattern bench at slow chose no code. A
   fallback of 60 us in 100 ns steps gave VCM 0.4999 VDD with bgood and run high on the same netlist, while 0.5
   us steps stopped with 'timestep too small'. The search now sets ``optran 1 1 1 100n 80u 0``, and the pattern
   bench at slow found code 14 (125.4 kHz). Each fallback costs about a minute of the extracted receiver, so the
   search now predicts its second code from f0 at code 8 and the trim law (23 + code)/31, and takes two to
   four sweeps instead of four or five.

Two searches on two circuits
   The bandpass bench searched its code on the filter driven through 100 Ohm, the receiver benches on the whole
   receiver with its coil. At tt f0 at codes 7 and 8 lies about 1.5 kHz either side of 125 kHz, and the two
   chose 8 and 7. The bandpass bench now searches on the whole receiver with its coil, with the same deck as the
   others, and chose code 7 at 123.4 kHz at tt (signoff sim, nominal sample).

Trim search at the corner's temperature
   The .ac trim search sets 27 C with ``option temp`` and then re-reads the circuit with ``reset``. In that order
   reset restored the deck's .temp, so at slow and fast the search ran at -40 C and 125 C instead of 27 C. The
   search now resets first and sets the temperature after it.

Coil drive calibration
   The carrier amplitude is set from an ac run of the coil at 125 kHz. In the transient at fast the coil then
   showed 9.3 mV instead of 10 mV.

Timestep collapse in the receiver transients
   Transients of the whole receiver stopped with 'timestep too small', most often naming the node pd_lv, at
   the first time point or at a switching event such as the first data edge. Any small change of tolerances
   moved or removed the failure. The logic lines now carry a 50 fF input load (the node had only gate charge
   behind 10 kOhm), and every simulation ran with abstol 1e-13, vntol 1e-7, gmin 1e-13 and itl4 100. The wake
   bench at typical then ran through. After the bias rebuild the idle segment of the wake bench stopped at the
   pd edge with these tolerances and ran through with ngspice's default abstol 1e-12 and vntol 1e-6 (hand runs
   of the segment at tt), so the defaults are back. The startup bench's supply ramp lost convergence near 1.5 V
   with the default step control, and its deck sets trtol 1. Which of these changes the failure depends on is
   not established, so the failure can come back.

f0 follows the supply
   After trim at 27 C and 3.3 V, f0 at typical is 117.4 kHz at 2.7 V and 132.1 kHz at 3.6 V (bandpass bench
   under signoff), about 12% over the supply range against a budget of 1%. At slow and 3.6 V it reaches
   142.7 kHz and at fast and 2.7 V 106.4 kHz, outside 115 to 135 kHz. The bias outputs and the conveyor tails
   have too little supply rejection. The rebuilt bias fixed it (Bias: f0 drift over temperature and supply).

Pattern run shorter than the decoder's window
   The pattern decoder accepts a receiver latency of up to one bit (125 us), but the deck stopped at 3.2 ms,
   where the last bit's centre lies only 112 us after its sent time. With the planted fault skip_trim_search at
   slow (code 8, f0 near 105 kHz) the data came later than that, and the decoder stopped with 'the run ends
   before the last bit' instead of counting bit errors, so the fault was not caught. The deck now runs to 3.3 ms;
   a patched copy then gave 4 bit errors at slow with a latency of 114.7 us, and the unpatched pattern bench at
   tt still gave 0 bit errors and 23.3% (signoff sim, nominal sample). With 0.1 us steps a patched copy gave 0,
   4 and 24 bit errors at tt, slow and fast, and the unpatched bench 0 at each (signoff sim).

Stack nodes of the conveyors
   In mismatch sample 4 at tt the threshold bench stopped with 'timestep too small' 10.7 us after release. In
   a saved copy of that run xd3_xcascode_a and xd2_xcascode_a, inner nodes of the conveyors' PMOS cascode-bias
   stacks, rose from 0.17 V and 0.09 V to 3.1 V and 2.1 V in the last five steps, as the bias's own stack nodes
   had done before (Bias: Receiver transients after the bias rebuild). Every inner node of a PMOS stack in the
   conveyors (xm67 to xm72) and in the release timer's detector is now parked at VDD in power-down. In 20
   typical samples afterwards (signoff sim) the transient still stopped in some samples: at the release itself
   (10.04 us), 60 us later and at the first data edge, each time with ngspice naming pd_lv. pd_lv is the first
   free node of the matrix; the stops fall on regenerative switching (the release sequence, the slicer's
   hysteresis). A saved copy of typical sample 12 with every node stops 36 ns into the 100 ns pd edge, with
   pd_lv at 0.78 V, where the level shifter's latch flips and its 8 um input device couples the swing of pdb
   back onto pd_lv behind 10 kOhm. The same samples stop at the same times in every run of their own deck. See
   Timestep collapse after a failed Newton step.

Timestep collapse after a failed Newton step
   With the level shifter's input buffered by a second small inverter, so that the pin drives two small gates
   and not the 8 um latch device, the saved copy of typical sample 12 ran through its release; the mismatch of
   every later device moves with the two new devices, so the samples of earlier runs are not the same parts.
   Every run of this entry simulates the filter core as its extracted layout and the other blocks as schematics.
   With abstol 1e-11 and vntol 1e-5 (from 1e-12 and 1e-6) the threshold bench at tt (signoff sim, 20 samples,
   0.2 us steps) still gave no value in 3 samples: sample 8 in the trim search's transient operating point,
   samples 14 and 20 in the transient at 418.5 us and 351.7 us. A saved copy of sample 14 with every node shows
   the last accepted steps at the 0.2 us maximum while the slicer's o1 and o2 start to switch, and then the
   step falls to 2.5e-19 s. ngspice's OSDI load routine evaluates the kit's PSP devices from the last Newton
   iterate and does no device prediction, so after one failed Newton step every shorter retry starts from the
   failed iterate; this is read from ngspice's source and not shown in these runs. The receiver transients now
   step at most 0.1 us, and the search's transient operating point ramps the supplies over 10 us. Samples 14
   and 8 then ran from copies of their decks. In the next run of 20 typical samples (signoff sim) sample 6
   stopped in the search's transient operating point at code 8 in 100 ns steps; a copy in 50 ns or 20 ns steps
   found code 8, and the fallback now steps 20 ns. In the sign-off run of 6f11c93 three slow threshold samples
   stopped at 36.5, 35.6 and 10.05 us, and the supply bench at tt, then still at 0.5 us steps, at 10.04 us. The
   supply bench now steps 0.1 us as well, and gave 27.3 uA at tt and 0.048 uA in power-down at fast (signoff
   sim). The remaining stops fall at the power-down release or 20.9 to 26.5 us after it. This is open
   (signoff/pending).

Timestep collapse at the run edge
   Copies of the slow threshold decks of the sign-off run of 6f11c93, stopped at 45 us by a stop condition that
   leaves each run's step sequence alone, stopped in samples 3, 7 and 20 at 36.48, 35.61 and 10.05 us, as in
   the sign-off run itself. In the wake bench of that run, run rose 26.1 us after the release at slow, 20.9 us
   at tt and 16.0 us at fast, so every stop of the slow runs falls on the pd edge or on the run edge, and the
   typical stops 20.9 to 26.5 us after release do too. pd_lv is the node that ngspice names in most stops. It sits
   at 0 V, so its tolerance is vntol alone, and it is the first free node of the matrix. With pd_lv driven
   through 1 kOhm instead of 10 kOhm the same 20 decks gave one stop (sample 8, 39.9 us) instead of three, so the
   source impedance is not the cause. The run driver is now a starved inverter into 1 pF, and run rises in 0.62
   to 0.75 us and falls in 0.35 to 0.40 us at tt, slow and fast (the driver and its load alone, schematic), so the park
   switches of the filter and the blank timer release over half a microsecond. In the sign-off run of 4b0eb88
   (.ci/run, filter core extracted), which has this driver and the trim law (16 + code)/23, five of the 60
   threshold samples stopped in the same way (typical 12 and 15 at 10.03 and 29.42 us, slow 5, 18 and 20 at
   10.06, 39.10 and 36.25 us), against three before, so the slow edge did not help. Two more samples passed the
   bench's 15-minute limit on the loaded machine, and the limit is now 30 minutes. The startup bench, which holds the bias alone, stopped there at slow 659.8 us into its supply
   ramp; with its maximum step cut from 0.5 us to 0.2 us it runs at all three corners (signoff sim of that
   deck: settling 6.4, 9.2 and 4.9 us at tt, slow and fast).

Operating points of the trim search
   Every sweep of the trim search and the transient of each receiver bench begin with an operating point, and
   each one needs gmin stepping, about 25 s of the extracted receiver at tt (hand runs of a threshold deck),
   so four of them take about a third of a threshold sample. Nodesets of the nominal receiver at 27 C, 3.3 V
   and code 8 (from a plain .op of the receiver_op deck under signoff sim) let the search's sweeps at tt
   converge at once, in 4 s, but not at slow or fast. Nodesets chosen by the corner let slow and fast converge,
   while at tt the sweep at code 7 then failed gmin stepping and source stepping and fell back to the 80 us
   transient operating point, which costs more than it saved. Nodesets that follow the code from codes 8 and 9
   could not be made: the plain .op at code 9 at tt and at slow (27 C, 3.3 V) finds bgood and run low with VCM
   at 0.435 and 0.303 VDD, and at fast and code 7 it finds no solution. The nodesets were dropped. The plain .op
   finds the active state at code 8 at all three corners, and the search's own sweeps at codes 6 to 9 found
   valid responses at tt. The second DC solution away from code 8 is open (signoff/pending).

Confirming sweep of the trim search
   The search swept the neighbour of its best code on the side of 125 kHz in every part, which made three sweeps
   at slow and fast, each with its own operating point. It now leaves that neighbour out where the trim law, with
   its exponent taken from the two nearest measured codes, puts it at least 1.25 kHz further from 125 kHz than the
   best code, a quarter of one code step. Slow mismatch samples 1 to 3 chose code 12 after two sweeps, with the
   same f0 and thresholds as after three (signoff sim, 4.712 to 4.747 mV).

Blank short at ss with bcs passives
   make crossings on 3376f7a ran every block's shortest bench at four crossings of process, passives,
   temperature and supply, with the filter core extracted and the other blocks as schematics. At ss, -40 C and 2.7 V with the rppd and cmim bcs corners the wake bench's idle
   release showed a data pulse from 324.7 to 351.8 us, 29 us after blank ended, so wake_glitches read 2, and the
   wake edge under carrier did not count (wake_time 1000 us) because the same part's idle release had an edge.
   Blank lasted 25.8 us after run there, against 38.5 to 39.5 us at tt, slow and fast (sign-off run of 3252e25)
   and 58.8 us with wcs passives, because the blank timer's rc and its trip near the nmos threshold both shorten
   at that crossing while the envelope path settles slowly at ss and -40 C. A longer rc would push the wake time
   at slow (84.1 us) towards its 100 us limit. This is open.

Idle toggles after release
   At fast (3.6 V, 125 C) the slicer toggles twice after a release with the input idle, in the wake bench and
   in the threshold bench, and under signoff run about half of the typical mismatch samples of the threshold
   bench toggle once or twice. In the same samples the ramped rectifier and slicer trip at the start of their
   ramp, right after blank ends, so their measured threshold is too low (down to 1.7 mV at the coil). The
   settling of the filter offset and of the rectifier servo outlasts blank, as the design review foresaw in
   R3. The rectifier servo and the threshold bench were rebuilt (Rectifier and Slicer sections).

Operating points restart from scratch
   Every ac, op, tran and dc analysis of the receiver solves its operating point from the initial-junction state,
   so the trim search can't step its codes from the last solution. On a copy of the pattern deck at tt the first
   ac at code 8 took 21.6 s, an alter of one trim source followed by ac took 55 s (gmin and source stepping
   failed, and ngspice fell back to its transient operating point), and a dc sweep of that trim source from code
   9 to code 8 in 0.1 V steps took 195 s, because steps through the level shifter's threshold failed Newton. The
   search now reads the coil gain at 125 kHz from its own sweeps instead of a separate ac, and predicts its second
   code from f0 following the trim current to the power 0.75, which spans the 1.64 of f0 from code 0 to 15. The
   80 us transient fallback dominates the searches that need it (107 s of 139 s for code 7 at tt), and the cure is
   in the circuit.

No operating point at ff and 27 C
   Every code of the receiver's plain operating point at fast (ff with bcs passives, 27 C and 3.3 V, the trim
   search's conditions) failed dynamic gmin, true gmin and source stepping and took the 80 us transient
   fallback (runs/receiver_op.md), so at fast every sweep of the search costs about two minutes. Hand runs of
   code 8: gmin 1e-12 in place of 1e-13, no rshunt, or both did not help. Without the slicer, without the
   rectifier and slicer, or with the coil replaced by 100 Ohm to VCM the receiver still failed. At 125 C source
   stepping converged. The core bench's circuit (bias, pdnet, level shifters, VCM follower and the core) failed
   in the same way at ff and 27 C, on the schematic core as on the extracted one, also with nodesets of VCM, BP
   and LP at 1.65 V, while the same circuit with diode loads in place of the core converged by dynamic gmin
   stepping in 4 s.

   Found in hand decks on the schematic: in the core bench's circuit an ideal VCM for the core alone let dynamic
   gmin stepping converge, while ideal bias currents into the core, an ideal pd into it, or nodesets of run,
   bgood and hold did not. At tt, Newton started from every node of an 80 us power-up transient converged in one
   pass, and nodesets of any one block's nodes did not. In the whole receiver at the search's conditions, the
   filter's park switches on run (xm2, xm4 and xm6, PMOS from BP, LP and HP to VCM) left out let dynamic gmin
   stepping converge at fast for codes 0, 4, 8, 12 and 15 and at tt and slow for codes 8 and 15. Run closes a
   loop from VCM through the window comparator, bgood and the run driver back into switches that tie the
   filter's integrating nodes to VCM. NMOS park switches on hold in their place converged at fast for code 8
   and failed for code 3.

   Tried and taken back: the filter parked on pd alone (commit e82cd73). runs/receiver_op.py on that netlist
   gave dynamic gmin at every code of slow and fast and at 14 codes of tt (codes 11 and 13 on the transient
   fallback), and the benches' trim search at fast took the fallback only at its first code, 8. The
   filter_core configuration ended SIGNOFF PASS on it, and the wake bench at tt and fast and the supply bench
   at fast met their rows (signoff sim, nominal part). But in the .ci/run of 59dad2a, stopped after the threshold
   bench, 6 of 18 fast mismatch samples (6, 9, 10, 12, 18 and 20) counted two idle toggles: in sample 6
   data rose 41.5 us after release and 9.4 us after blank ended, and fell 14 us later, with 0.014 mV at the coil,
   so the envelope path had not settled when blank ended. Fast thresholds rose to 4.46 to 5.75 mV, above the
   band's 5.6 mV, against 4.30 to 5.57 mV with the park on run; tt (4.25 to 5.37 mV) and slow (4.09 to 5.53 mV)
   kept every sample in the band with no toggle. Parked until run, the filter starts from VCM once VCM is in its
   window, and the blank timer starts with it; released with pd, it runs while VCM climbs. Which node of the
   envelope path settles last at fast was not recorded in these runs. The park on run is back, so the fast search
   keeps its fallbacks (signoff/pending, plain_operating_point and ci_time).

   Tried and not landed: the park released by run or, at the latest, by a timer from pd (branch park, commit
   e6016d9, parkrelease placed last in the receiver so that every other mismatch draw keeps its order). A trickle
   PMOS of 0.5/400 um charges 5 pF once pd falls, and an inverter on the ramp ends the wait 45 to 105 us after
   release (hand runs of the block at five crossings), while run comes 15 to 24 us after release, so in a
   transient the filter still waits for run and at DC the park closes no loop through VCM and bgood. Hand
   operating points at 27 C and 3.3 V converged by dynamic gmin stepping at tt codes 7 and 8, slow codes 12 and
   13 and fast codes 2, 4, 5, 6, 8 and 9, and failed at fast codes 0, 1 and 3. In its .ci/run (4156 s on 8
   cores) every row was met, the 60 threshold samples gave the same values as with the park on run alone, and the
   fast threshold samples took 29 transient fallbacks against 60. But the fault skip_trim_search was not judged:
   its wake bench at slow, at code 8, stopped with 'timestep too small' at 480.19 us, 0.19 us after pd was
   asserted for the second release, and signoff counts a run without a value as an error. A copy of its deck
   stopped at the same instant. At the last accepted point pd had risen to 0.16 V and the timer's nodes were
   quiet (ramp 2.55 V, elapsed and the filter's release at VDD). Over the last three accepted points the slope
   changed most on the bias's start-up injector node (inject, from -0.08 to -0.46 V/us) and on the leaker stack
   (leak1 to leak5) and the bias cascode nodes, as pdb fell at 6.5 V/us into the park switches of the bias. The
   failed Newton iterate was not traced, so the timer stays off main until it is.

   The timer is now in the receiver, with the injector hold (Bias, Injector floating at the pd edge) that cures
   that stop and the servo range hold (Gmin stepping through the slicer's hysteresis) that cures the failed
   operating points of the nominal part. In the threshold bench at fast (signoff sim, 20 mismatch samples,
   netlists of 81e3f0a) the thresholds at the coil lay within 4.308 to 5.425 mV with no idle toggle, and the trim
   searches took the transient fallback at 5 of their 60 operating points (one in sample 9, one in sample 14 and
   all three in sample 17), against 29 with the timer alone and 60 without it. At code 8 of sample 17 the stepping
   failed at 2.805e-8 S, where the bias core starts, and in samples 9 and 14 at 1.40e-8 and 1.49e-8 S, where sense
   sits near mid-supply and the bgood chain switches. Those are open (signoff/pending). The wake bench (nominal
   part) gave wake 77.18 us at slow and 52.87 us at fast with no glitch and no transient fallback.

Gmin stepping through the slicer's hysteresis
   With the park timer alone, runs/receiver_op.py on the netlists of 8f5a0ed converged by dynamic gmin stepping at
   every code at slow and fast and at 15 codes at tt, while code 13 at tt took the transient fallback. Hand
   operating points of fast mismatch samples 1 to 6 at codes 8 and 3 took it at code 8 in samples 1 and 5 and at
   code 3 in samples 3, 5 and 6. With ``set ngdebug`` the stepping at tt and code 13 stopped at a gmin of
   1.661e-8 S. Operating points with gshunt held at values along the way show the order in which the blocks come
   up. The bias core starts near 3e-8 S, and bgood and run rise near 1.66e-8 S and end blank. env, released, then
   runs to the rail, because the rectifier's servo node s still sits at vss and the servo sinks its full 1.6 uA
   from iop. The servo's branches carry a few nanoamperes against the gshunt of every node, and s comes back only
   below about 1e-9 S, where env falls to 0.2 V. On the way env crosses the slicer's thresholds twice, and with
   the hysteresis each crossing is a fold that the stepping can't follow. With the hysteresis switch tied off, or
   with blank held, the failing cases converged. The rectifier now holds env at vss while xmsa carries less than
   an eighth of its balance current, that is while the servo corrects more than about 1.4 uA of its 1.6 uA, far
   beyond the iop offsets of the mismatch samples (Rectifier, Servo range below the filter offset). At balance the
   check passes 12 nA and leaves env alone. The six failing cases then converged by dynamic gmin stepping, and on
   the netlists of 81e3f0a runs/receiver_op.py converged by dynamic gmin stepping at all 16 codes at tt, slow and
   fast, in 20 to 38 s each (Receiver operating point at every trim code). The check loads ds with one more unit,
   and the stability bench at tt still gives the servo loop 63.2 degrees at 32.6 kHz (signoff sim).

Power-up for the core bench
   In slow mismatch sample 5 of the core bench Newton, gmin stepping and source stepping failed at the first point
   of the supply sweep, ngspice's own 10 us transient fallback left VCM and bgood near VSS, and the sweep's last
   point was handed to the corner's ac as nodesets, so the band-pass peak left the sweep. The 80 us fallback of the
   trim search stopped there with 'timestep too small', while a plain 80 us transient from zero with the supplies
   ramped over 10 us reached the active state (VCM 1.348 V, bgood and run at VDD) in 35 s. Where the sweep's first
   point falls back, the bandpass and core benches now take their nodesets from such a power-up transient, and the
   corner's own operating point falls back to 80 us in place of 10 us. That sample then read Q 5.14.

Pattern bench of the word alone
   The pattern bench ran the word, eight bits of carrier and eight of silence over 3.3 ms, and took 1105 s at tt
   (signoff sim on bc8fb50). It now runs the word and ends one bit after it, at 1.275 ms (612 s at tt on the same
   core), with the same 0 bit errors, 23.88% and 55.77 us. The bursts went to a recorded run (runs/bursts.sp).

Wake bench held in power-down
   The wake bench kept its carrier run in power-down for 250 us, five time constants of the coil, so that the
   coil had rung up by the release, and its idle run waited as long with nothing to ring up. Both runs took
   1200 us at the 0.1 us step, 15300 time points at tt. The carrier now rings up in 20 us with the induced
   voltage leading the envelope, as in the threshold bench, and is released at 58 us. The coil alone reached
   99.7% of its amplitude by then, against 99.3% at 250 us. A release at 60 us, a quarter period later in the
   carrier's phase than a release at 250 us, moved the first wake edge at tt from 63.82 to 67.03 us, so the
   release was put at the same phase as at 250 us, and the first wake at tt read 63.78 us and the second 61.46
   us, as before (signoff sim, nominal part). The idle run is released at 10 us. The two
   runs now take 768 us, 11000 time points.

Level shifter latch at a pd edge
   With the wake bench's new timeline and the slicer before its NOR stack was reordered, the skip_trim_search
   fault's wake run at slow stopped with 'timestep too small' at 288.055 us, 55 ns after pd was asserted for the
   second release. A copy of the deck with a probe on every node showed the failed 18.8 ns step: pd_lv crossed the
   input inverter's threshold inside the step, and Newton swung pd_latch and pdb_latch of the pd level shifter
   between its two states (-10 V to 5.8 V) for 101 iterations, after which every retry started from that iterate
   and ended in NaN. With 50 fF in place of 5 fF on the shifter's four inner nodes the same copy ran through the
   edge in three to seven iterations a step. With the reordered slicer the run ends with its figures (wake 93.94 us
   at code 8, signoff sim of the patched wake bench at slow), and with the park timer and the injector hold as well
   (94.07 us, and 1000 us at fast, where the fault is caught), so the shifter is unchanged. Its latch can still
   flip inside one step where the step has grown before an edge.

Sign-off run over two hours
   The .ci/run of 88ecd0f took 7212 s on 8 cores, 12 s over the limit, and 70% of the receiver's spec time was
   the 60 threshold runs. In a hand copy of a typical threshold run (sample 1) the trim search took 97 s, almost
   all of it in two operating points by dynamic gmin stepping (about 3300 Newton iterations, 41 s each; plain
   Newton fails from zero, and itl1, gminfactor and source stepping do not help), and the transient 213 s. The
   search now includes benches/search_nodeset.inc, the listening receiver at tt, 27 C and 3.3 V, written by
   benches/nodeset.py. The nodes of each trim bit (its level shifter, trim line and mirror branch) take their
   value at code 0 or code 15 by the bit's parameter, the rest their value at code 8. From these lines Newton
   converges in 17 to 23 iterations (about 7 s) at codes 3 to 15 and at tt, slow and fast mismatch samples. With
   the bit nodes left out instead, it took 57 to 85 iterations of 0.3 s each (ngspice loads every nodeset row at
   every iteration of that phase) and failed at slow and code 15, and with subsets of the nodes it failed.
   Where Newton fails, gmin stepping follows as before. ngspice refuses a nodeset expression on a node that the
   deck lacks, which stopped the trim search's own test deck, so the nodeset is included by receiver_drive.inc,
   with the receiver it describes, and not by trim_search.inc.
   KLU stops Newton from the nodeset and even dynamic gmin stepping, so it is set for the transients alone, where
   it cut the time of 250 us of the threshold deck from 142 to 116 s with the same steps and iterations.

   The step limits were compared on the same sample. Threshold at tt sample 1 with the maximum step of 0.05,
   0.1, 0.15 and 0.2 us: 4.841, 4.899, 4.892 and 4.991 mV, with 8860, 5086, 3948 and 3517 time points, so the
   threshold bench now steps at most 0.15 us. A ramp of 0.04 mV/us in place of 0.02 read 4.935 against 4.899 mV
   at tt sample 1 (0.1 us), and 4.900 against 4.824 and 4.811 mV at slow samples 1 and 2 (0.15 us), 6.163 against
   6.010 and 6.035 against 5.976 mV for the same samples at 125 C, because the post script's lag model falls
   short at -40 C and when hot. The steeper ramp reaches the threshold 85 us sooner and is taken, so the bench
   reads up to 2.5% high. The wake bench at 0.2 us gave 64.15 and 62.04 us at tt against 63.74 and 61.45 us at 0.1 us,
   so it now steps at most 0.2 us. The pattern bench at 0.2 us read a width error of 4.76% against 7.44%, so it
   keeps 0.1 us.

Rectifier
---------

Servo range below the filter offset
   In 6 of 20 typical and slow samples of the first receiver, data rose 68 to 120 us after an idle release and
   stayed high. The DC at iop (sigma near 250 nA, -359 to +525 nA over 16 typical samples, from the single-unit
   mirrors of the O stage and the band-pass offset times 43 uS) exceeded the servo range of 100 nA, and of 400 nA
   in the next cut. In seed 6 at tt (threshold bench with the servo node probed, ``make sim``) that cut left s
   railed 1.6 V below vcm and env at 0.25 V against a 0.23 V reference. The servo tails are now 800 nA a side,
   with 470 kOhm between their sources, so the servo corrects up to 1.6 uA at tt and 1.55 uA at slow with s
   within 0.66 V of vcm (dc sweep of the rectifier alone). The same sample now settles with s 173 mV below vcm
   before blank ends, and env idles at 37 mV.

Input loop near oscillation when idle
   The loop-gain runs of the stability bench gave the class-AB input loop 3 degrees of phase margin at tt with
   the input idle, crossing at 0.9 MHz, and 12 degrees while the pmos follower carried 400 nA. With about 5 nA in
   each follower the input node has only 0.3 uS against 0.25 pF of source and wire, a pole near 190 kHz, and the
   battery adds a pole on the pmos side. At slow the pmos follower also ran out of gate voltage at 400 nA (gp at
   0 V, loop gain -120 dB), because the followers and the battery stack about 2.1 V at -40 C against a 2.7 V
   supply. A 1 MOhm resistor from in to vcm now sets the input pole whatever the followers carry, Cc grew from
   38 fF to 200 fF, the battery runs at 50 nA, and the pmos follower has four fingers with a 28-finger battery
   device.
   The stability bench (signoff sim, schematic, nominal sample) now gives at least 63.8 degrees idle, 53.0
   degrees while sourcing 400 nA and 69.2 degrees while sinking it, over tt, slow and fast, and 59.1 to 66.0
   degrees for the servo loop at 23 to 42 kHz. At slow the loop gain while sourcing 400 nA is still only 9.7 dB
   at low frequency, so the pmos half has little gate voltage in reserve at -40 C and 2.7 V.

Slicer
------

Release transient after blank
   Data rose for 40 to 50 us after blank in most typical samples of the first receiver, in the receiver and in
   its ramp copy. The envelope, the slicer reference, the servo node and the band-pass offset were probed
   through release in the threshold bench (``make sim``, seed 6 at tt and the nominal part at slow with the
   present servo, the nominal part at fast with the 400 nA servo). The reference settles within 1 us of run.
   The band-pass offset settles within 0.5 mV by 72 us at tt, and the servo node within 2 mV by 80 us, 3 us
   after blank. The envelope node settles last, 15 to 33 us after blank, rising with its own 10 us toward the
   quiescent rectifier current (37 mV at tt in seed 6, 28 mV at slow, 33 mV at fast), which is far below the
   reference. In the first receiver the servo node was the one still moving, because it slewed at its range
   limit. The ramp copy also ramped its carrier from time zero, so it carried 60 to 80 nA peak when blank ended
   and low-threshold samples tripped at once. The ramp copy now stays idle until 160 us, and the threshold is
   measured through the whole receiver with the input idle until 190 us.

Threshold bench run time
   The threshold bench of the first receiver ran the receiver and a ramp copy in 60 transients of 530 us, about
   an hour of the sign-off run. The bench now runs one transient per sample that stops at the first data edge
   under carrier, with the coil ramped at 20 mV/ms from 1.5 mV. Twenty typical samples took 13.3 minutes on two
   cores (signoff sim, about 1.3 minutes a sample), the nominal part at fast 1.4 minutes and at slow 2.6 minutes.

Solver settings of the transients
   KLU with reltol 1e-3 for the transient alone cut the Newton iterations of the threshold bench by 37%, but slow
   mismatch sample 3 then stopped with 'timestep too small' at 24.08 us, 14 us after the release, while the same
   three samples ran through with the project's settings (signoff sim, slow, samples 1 to 3: 4.712 to 4.747 mV).
   The transients keep reltol 1e-4 and take KLU alone (Receiver: Sign-off run over two hours).

Blank timer on the bias current
   The blank timer discharged a precharged cmim through rppd to a trip near the NMOS threshold, so it was shortest
   at ss with bcs passives, -40 C and 2.7 V, where the envelope path settles slowest. A 50 nA copy of ibs now ramps
   3.38 pF from VSS, and blank ends when the ramp passes the slicer's own reference on rppd, compared in a pair
   biased from ibs. Blank therefore follows the rc of the reference over the bias current, and lasts 37.3 us after
   run at slow, 25.0 us at tt, 16.4 us at fast and 25.9 us at ss with bcs passives (signoff sim of the wake bench,
   nominal sample, before the drawn core was revised). With the revised core the idle release at ss with bcs
   passives shows no edge (wake 82.97 us, signoff sim of runs/crossings.toml).

Threshold band moved up
   The lowest-threshold part at slow (3.13 mV) stretched a lone '1' by 42%. The slicer's reference resistors are
   20% longer (3323 um and 369.2 um), which centres the coil-referred threshold near 4.7 mV.

Blank at release while ith rises
   In slow mismatch samples 2, 5 and 6 of the threshold bench blank fell for about 1 us at 26 us, 16 us after the
   pd release and before bgood, and data pulsed high in that window, so idle_toggles read 2 (signoff sim, slow,
   20 samples). A saved copy of sample 2 shows ith and the blank timer's ramp both near VSS while the bias starts
   (ith 0 V, ramp 0 V at 26 us), so the timer's comparator had no input difference and its output drifted, and
   the slicer, with env and ith both at VSS, tripped at once. The timer's output node is now held low by hold, the
   run gate's output, instead of pd, so blank stays high until run. No device was added, so every mismatch draw
   is kept.

Timestep collapse at a data edge
   In the review run R5 of the pattern bench at slow, mismatch sample 1 stopped with 'timestep too small' at
   458.49 us, at the first rising edge of data in the third bit, naming trim_lv0, the first free node of the
   matrix. On the netlists of 7b1e0f5 it stops at the same instant in signoff sim of the review configuration, in a
   copy of its deck with the trim search replaced by one .ac at the chosen code 12, and in that copy with a
   zero-current Verilog-A probe on each of 527 nodes that prints every Newton iterate from 458.3 us. The last point
   accepted is 458.493 us, and the next step of 94 ns failed in 101 iterations. o1 and o2 moved first, then the stack
   nodes of the slicer's NOR left the supply, n1 reaching 2.94 V at the third iterate and n2 8.0 V at the fourth,
   and trip, tripb, o2 and hys followed until the comparator's node a stood at -1.7e5 V. Every retry from that
   iterate gave NaN on all probed nodes. The cause is the order of the NOR's pull-up, which put o2's device at vdd
   above the blank and pd devices. With o2 high, n1 and n2 idled at 1.0 V, a PMOS threshold above trip, held only
   by the leakage of the two devices below them, and each rising data edge pulled them to vdd within the
   regenerative edge of the comparator and its hysteresis switch. o2 now drives the pull-up device next to trip,
   with pd at vdd and blank between, so n1 and n2 sit at vdd whenever the slicer runs and one device of the stack
   switches with data. Two switches placed after the slicer's other transistors, which keeps every earlier
   mismatch draw, hold n1 at vdd in power-down and n2 at VSS while blank, so no stack node floats. With this change
   sample 1 at slow ran to its end with 0 bit errors, a worst pulse-width error of 8.31% and 64.57 us latency
   (signoff sim of the review configuration on the netlists of 8931870, filter core extracted, other blocks as
   schematics). On the same netlists the nominal pattern gave 0 bit errors at tt, slow and fast with 7.37%, 8.34%
   and 6.62%, against 7.38%, 8.34% and 6.63% in the .ci/run of d9692dd, and the nominal threshold bench gave
   4.738 mV at the coil at tt and 4.734 mV at slow with no idle toggle (signoff sim). Samples 2 to 9 of R5 at slow
   have not been rerun with the change.

Layout
------

Cascodes without a row
   After the X and O stages gained their cascoded NMOS copies, layout/filter_core.py stopped with "dvcccta
   places no row for xm50 ... xm66", because its rows named the devices one by one. The rows are now a table
   by device group, and the cascodes, their bias diodes and park switches have rows beside their loads. The
   script still refuses a netlist device that has no row, so the drawn core can't fall behind the schematic.

Q of the extracted core above the schematic's
   Before the bias rebuild, the core bench at tt gave Q of 5.81 and 5.85 at 2.7 V and 3.6 V on the extracted
   core against 5.33 and 5.36 on the schematic, and 6.27 at fast and 3.6 V, above the plan's 12% around 5.5.
   In 20 mismatch samples at tt Q spread from 5.08 to 8.45 extracted and from 4.31 to 7.49 on the schematic.
   The core bench's deck was then rerun by hand on copies of the extracted netlist with groups of wiring
   capacitors left out. Without those of xleft, xright and xup in each conveyor Q at tt and 2.7 V is 5.31,
   and without any wiring capacitance 5.18. The cascode sources, the bias nodes, the filter nodes and each
   O-stage mirror node move it by 0.13 or less. About 30 fF of wiring on each X-stage mirror node, a third of
   it between xleft and xright, lowers mirror poles that the sizing of gm1 took from the schematic alone. A
   track pitch of 1.5 um (Q 5.75, and a DRC error) and the cascode rows above the mirrors (Q 5.79) helped
   little and were not kept.

   With the rebuilt bias the extracted core gives 5.81 at tt against 5.26 on the schematic and 6.32 at fast
   (make layout). In 20 mismatch samples at tt Q spreads from 5.15 to 7.44 extracted and from 4.78 to 6.18
   on the schematic. This is open. gm1 must be sized against the extracted poles, which lower 1/Q by about
   0.016 to 0.018 at tt.

MOS count of the drawn core
   Magic extracts every finger and every dummy as a device, and the drawn core held 975 MOS instances. With the
   rectifier copy in D1 alone, single long devices in place of series stacks, tail ratios set by widths, six
   fingers in each pair and no dummies at cascodes and O+ units, it holds 461 (``make layout``).

Latch-up rule at the pairs
   With four fingers each, the 19.5 um fingers of the X and O pairs put P+ more than 20 um from the well tie
   (LU.a). The pairs have six fingers.

Metal1 notch at narrow dummies
   Below a width of about 0.6 um the dummy's strip tie and its strip route left a 0.04 um gap on Metal1 (M1.b).
   The strip box now starts at the lower of the two.

Model
-----

Slicer trips by a DC sweep
   A falling DC sweep of the current into the envelope node lost its operating point after the first step, wrote
   zeros and took 95 s, and a transient after the DC sweeps then failed every operating-point method (model bench
   at tt, schematic). The cause inside ngspice was not traced. The model bench runs its transient first and sweeps
   the falling trip upward with a separate drain current.

Model threshold 9% high
   With the O+ gain taken as coil to iop at 125 kHz, the model at code 8 (130.6 kHz, so 0.925 of its peak gain at
   the carrier) was compared with transistors at their trimmed code, and its coil-referred threshold read 5.20 mV
   against the threshold bench's median of 4.77 mV at tt. The model's parameter is the transconductance from BP to
   iop instead, so f0 can be set alone, and with f0 at the trimmed 123.59 kHz the model reads 4.88 mV
   (runs/model_check.md).

Schematic core Q below the drawn core's
   The schematic core gives Q 4.69 and peak gain 0.73 at tt and code 8, the extracted core 5.84 and 0.90, because
   the wire loads left the schematic when the core was drawn (Q of the extracted core above the schematic's). The
   model takes Q and gain from the schematic, so its pulses are about 6% shorter and its latency about 6 us shorter
   than the transistors' (runs/model_check.md). f0 agrees within 1.5% at every corner, inside the model_f0 row.
   Not changed.

Pattern at 3 mV on the model
   The model gives 8 bit errors at 3 mV peak at tt with the extracted core's input noise (0.90 uV/sqrt(Hz) at
   125 kHz, mostly flicker noise of the small conveyor NMOS, an estimate from .noise). The cause is the
   threshold, not the noise: the coil-referred threshold lies at about 4.7 mV, in the middle of the plan's band of
   3.8 to 5.6 mV, so a 3 mV carrier never trips the slicer. The stretch row stays unmet (signoff/pending).

Supply sweep of the blocks at fast
   Since the untrimmed ith part (a2eb52b) the first point of the model bench's supply sweep of the blocks at
   fast (2.7 V, 125 C) fails gmin and source stepping and takes ngspice's transient operating point. The bench
   does not start from a sweep whose first point fell back, so the blocks' nodes come from the 80 us power-up
   transient. In the .ci/run of f586944 the model bench took 5.6 minutes at fast and 2.5 at tt. In the same
   run's planted fault schematic_cap_edited the transient operating point stopped with 'timestep too small', the
   sweep stopped at 2.75 V with trouble at pd_lv after 6.8 minutes, and the fault ran past the bench's 10
   minutes at fast, so it was not caught. The bench now has 30 minutes. In the .ci/run of 4b50c94 the same two
   stops came back (the fault's sweep after 6.0 minutes), the fault's model run at fast spanned 12.9 minutes and
   the fault was caught. Neither stop is traced yet.

Datasheet runs
--------------

No operating point at 85 C
   In the recorded f0 sweep over temperature (runs/datasheet.toml, tt and slow, codes 7 and 12) the filter with
   its bias found no DC solution at 85 C at 2.7 V and 3.6 V. Gmin and source stepping failed, and the transient
   operating point stopped with 'timestep too small' at pd_lv. The bandpass bench's fallback then took the nodes
   from its 80 us power-up transient, about 4.5 minutes a point. The -40, 0, 27 and 125 C points converged by the
   supply sweep. The cause is not traced, and the record marks which points used the fallback.

Trim prediction from the wrong law
   The trim search predicted its second code with f0 following the trim current to the power 0.75, while on the
   extracted core codes 0 and 15 span 1.92 in f0 against 1.94 in current at every corner (exponent 0.985). The
   search still found the nearest code, because it steps one code at a time after the prediction, but it took four
   sweeps at slow and fast where three do, and at fast each sweep costs an 80 us transient fallback. The
   prediction now takes f0 in proportion to the current.

Correlator
----------

Reset test blind to an unreset history
   The compare was written as ``if (received == pattern) wake <= 1``, which takes an unknown compare as false, so a
   history left without reset still gave 0 unknown outputs in the reset test. wake and clear are now written as
   logic of the compare, and an unreset history gives 81 unknowns and an unreset wake 85 in the same test.

Random loop cut short by its seed
   ``$urandom(i)`` takes the loop index as its seed and rewrites it, so the reset test's random-data loop ended
   after 205 checks instead of 603. The test draws with ``$random(seed)`` from a seed variable of its own.

One Icarus run for each ngspice session
   d_cosim with Icarus runs its simulation once for each ngspice session. After an .ac, the transient printed
   "VVP simulation has already run and can not be reused" and a port mismatch. The coil gain and the trial bursts
   run in a deck of their own without the correlator (benches/logic_drive.sp), and the logic bench counts both
   messages as errors.

Bridge delays and the time step
   With the bridges' default delays of 1 ns the transient stepped at about 5 ns on average (615,000 points and 46 s
   for 3 ms). With 10 ns delays it takes 43,000 points and 2.7 s.

Clock root over the fanout limit
   With ``CTS_BUF_DISTANCE = 100`` the clock root buffer drove 16 leaves, one violation of the Liberty fanout limit
   of 8. With 50 the tree gains a level and the flow reports no violation.

Burst widths from the model's nominal stretch
   Wide and narrow bursts set from the model's stretch at the nominal width came out 42 to 45% wide and 44 to 47%
   narrow, because the envelope's stretch grows with burst length. The bench interpolates between five trial
   bursts instead.

First logic fault too weak
   A slip that decided each bit from its first, middle and last samples failed 1 of the bench's 41 cases at 40%
   widths. The planted fault compares the pattern in reversed bit order instead, which every pattern case
   catches.

Trial bursts after the lower model threshold
   With the model's slicer thresholds refitted to the new ith (0.3311 and 0.2984 V in place of 0.3538 and
   0.3185 V), the widest trial burst of the logic bench, 60% longer, merged two lone ones into one data pulse, and
   the bench printed 1000 failures in the .ci/run of f586944. The model now stretches a burst by 0.5% (against
   -5.9%), so the trials end at 45%, and the lone ones reach 40% wide at 36.9% and 40% narrow at -33.6% (signoff
   sim of the logic bench). The planted fault correlator_bit_order still gives 25 failures on a copy.
