Design review
=============

The plan was reviewed against the specification by reading and hand calculation before any circuit was built.
Each finding below gives the failing case, its severity, the fix taken into the design and the bench or run that
shows it. Where a figure is quoted it names the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Receiver benches ran at the reset code 8. At fast f0 sits near 151 to 156 kHz and at slow near 104 to
       108 kHz, so the 125 kHz carrier sees 0.4 to 0.5 of the peak gain and pulses are lost or cut short.
     - serious
     - Every bench that drives the receiver searches the trim code at 27 C and 3.3 V in the same deck
       (``benches/trim_search.inc``), drives trim_lv0..3 with it and then runs at the corner. The search is a
       series of .ac sweeps from the DC operating point. It prints ``trim_code``, ``trim_f0_khz`` and ``trim_q``,
       and failing figures when it found no code.
     - pattern, wake, threshold and supply print the code at every corner. The planted fault skip_trim_search
       (tests/faults/) runs the pattern bench at code 8 and must fail the pattern row; a hand run at fast gave 24
       bit errors on the extracted core.
   * - R2
     - VCM was both the filter reference and the sink of X, test and unused output currents, with C1 and C2 on
       VSS. A 1 kOhm follower raised Q from 5.5 to 6.7, and supply ripple read as carrier.
     - serious
     - VCM is the one signal ground of the filter: X returns, Y references, O references and the bottom plates of
       C1 and C2 all sit on it. The follower is held below 250 Ohm at 125 kHz.
     - The stability bench prints ``vcm_zout_ohm``. The runs with 1 kOhm in series and from VDD ripple to BP
       are recorded in runs/review.md (``make review``).
   * - R3
     - After release the filter rings from VCM to its offset point while the servo passes the step, so an idle
       part can toggle once blank ends.
     - serious
     - run waits for bgood (bias up and VCM inside its window), and blank holds the envelope for at least 30 us
       after run.
     - The idle segment of the threshold bench runs in every sample at every corner (idle_toggles), and the wake
       bench counts edges after an idle release (wake_glitches). The run with 6 mV in series with a D2 input
       gate, both signs, is recorded in runs/review.md.
   * - R4
     - After trim the carrier may sit 5.5 to 6.5% off f0, so a threshold centred at the peak read above 6 mV at
       the carrier.
     - moderate
     - The threshold is referred at 125 kHz and at the trimmed code, centred at 4.2 mV, and the trim half step is
       held near 2.2%.
     - The threshold bench prints ``coil_mv`` at 125 kHz and the trim code. The peak-referred value is not
       printed yet, because the gain to iop is now taken from a transient at 125 kHz alone.
   * - R5
     - A threshold near 3 mV breaks the pulse-width row, and the pattern bench has no mismatch.
     - moderate
     - Threshold mirrors sized for matching, hysteresis of 10%, threshold centred at 4.2 mV.
     - The pattern bench at tt in the nominal part and in mismatch samples 1 and 2, which hold the threshold
       bench's lowest typical sample (sample 2), is recorded in runs/review.md.
   * - R6
     - Mirror poles of D2 and D3 add excess phase that raises Q from 5.5 to about 6.9.
     - moderate
     - gm1 is sized against 1/Q = gm1 R - sum(f0/f_p). The O tail of the conveyor runs at 9/7 of ib2 to cover a
       loop excess phase of about 0.048.
     - The bandpass bench prints Q from the BP, LP and HP responses at every corner. Q beside 1/(gm1 R) from the
       operating point is not printed yet.
   * - R7
     - A weak-inversion class-AB X stage expands 1/Rx by 3% at 10 mV and -40 C.
     - moderate
     - A0 is 0.8. The X stage is a weak-inversion PMOS pair instead, which compresses, by 0.8% at 10 mV and
       -40 C in a DC sweep of the cell.
     - f0 against carrier amplitude from 1 to 20 mV at slow is recorded in runs/review.md. On the bias before its
       rebuild it moved by -0.24% at 20 mV.
   * - S1
     - The correlator cut its 64 kHz samples into groups of eight from reset, with no search for bit
       boundaries. A pattern starting four samples into a group gives ties in six of nine groups, and wake never
       rises although the data is clean.
     - serious
     - The correlator keeps the last 64 samples, decides each bit from the middle samples of its eight, and
       compares at every clock.
     - The logic bench (row logic_bench) runs the word at all eight start phases with lone pulses 40% wide and
       40% narrow through the coil and the Verilog-A model, and must not wake on a flipped bit, a shifted word,
       idle or a held carrier.

Review of the first receiver
----------------------------

The first receiver, with every block as first-cut transistors on the schematic, was reviewed from its netlists,
benches and one whole sign-off run. The figures of the failing cases are from that run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - At tt and code 8 D2's X-pair gm was 7.1% higher at -40 C and 8.7% lower at 125 C than at 27 C, and its X
       tail rose 8.9% from 2.7 V to 3.6 V, so f0 after trim left 115 to 135 kHz at slow and 3.6 V and at fast
       and 2.7 V.
     - serious
     - The core is an hv PMOS beta multiplier at the X pair's length and current density, so the slope factor
       cancels in gm R, and every mirror from the core to a conveyor tail is a cascoded series stack that holds
       its drain against VDD.
     - benches/gmr.sp prints gm R of D2's X pair at -40, 27 and 125 C and at 2.7 V and 3.6 V (1.67% and 0.19% at
       tt on the schematic, against 2.5% and 1%). The f0 row at every corner and both supplies.
   * - F2
     - The bias mirrors ran in weak inversion, so over 20 typical samples the coil-to-rectifier gain spread from
       26.5 to 48 uS and the trim code from 5 to 11.
     - serious
     - Every mirror that carries a bias current runs in strong inversion, as series stacks of long devices where
       the current is small. Only the conveyor pairs and the core pair stay in weak inversion.
     - The threshold row over 20 samples at every corner. The bandpass bench over 20 typical samples on the
       schematic chose codes 6 to 9.
   * - F3
     - In 6 of 20 samples at tt and slow data rose 68 to 120 us after an idle release and stayed high, because
       iop carried about 200 nA of DC against a servo range of 100 nA.
     - serious
     - Every NMOS copy of the conveyor's X and O stages sits under a cascode, which cut the systematic BP offset
       from 2.58 mV to 0.27 mV at tt. The rectifier servo has a range of 1.6 uA either way, above five sigma of
       the remaining iop offset (sigma about 250 nA). The threshold bench measures through the whole receiver
       with the coil's own amplitude at the trip.
     - The threshold and idle_toggles rows over 20 samples at every corner.
   * - F4
     - In most typical samples data rose for 40 to 50 us after blank, also in the ramp copy, so the envelope
       path had not settled when blank ended.
     - serious
     - The node that settled last was found from the release waveforms and fixed at its cause (rectifier and
       slicer entries of doc/design_notes.rst).
     - The idle_toggles and wake_glitches rows at every corner and sample.
   * - F5
     - The start-up was a capacitor kick on the pd edge, so the zero-current state was a DC solution and every
       analysis needed a 250 us power-on transient.
     - moderate
     - The start-up compares a copy of the core current with a leaker biased from the VCM divider and injects
       current whenever the core is off. The optran card is gone.
     - benches/receiver_op.sp, a plain .op of the whole receiver with pd low, finds bgood and run high at tt,
       at slow and 2.7 V and at fast and 3.6 V; at slow and 3.6 V on the schematic it does not (design notes).
       The startup bench recovers from a 1 us dip to 1.5 V without a pd toggle.
   * - F6
     - The slow part needed code 15 and the fast part code 3, and the time-domain search read f0 about 3% low,
       so the receiver benches ran one code higher than the bandpass bench chose.
     - moderate
     - The trim law, now (16 + code)/23, is centred on the extracted core, and the nominal part has three codes to
       spare at slow and fast, and one .ac search from the DC operating point (benches/trim_search.inc) serves every bench,
       on the whole receiver with its coil in each, the bandpass bench included.
     - Every bench prints its code. In the sign-off run of 4b0eb88 the bandpass, pattern, wake and supply
       benches chose 7 at tt, 12 at slow and 3 at fast, and the threshold bench's mismatch samples chose 6 to 9,
       11 to 14 and 2 to 4.
   * - F7
     - The wake measurement took the first rising edge after release, so a part stuck high or a release glitch
       passed wake_time.
     - moderate
     - A wake edge counts only if data then stays high for a bit while the carrier is present, and the same
       part's idle release shows no edge.
     - tests/test_wake.py has a glitch before the true edge and a part that rises with no carrier, which must
       fail.
   * - F8
     - ``make size`` wrote ip/sizes.spice, which no netlist read.
     - moderate
     - ``make size`` writes the widths of the listed devices into the hand-written netlists themselves, and
       keeps the comments beside them.
     - signoff's rebuilt check compares what ``make size`` writes with the committed netlists, and
       tests/test_sizes.py has a test that a changed target changes the netlist.

Review of the drawn receiver
----------------------------

The receiver with its drawn and extracted filter core was reviewed from its netlists, benches, design notes,
recorded runs and one whole .ci/run in a fresh clone, with a few single-corner simulations on copies of the
sign-off decks. The figures of the failing cases are from those runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - At ss with bcs passives, -40 C and 2.7 V blank lasted 25.8 us after run against 38.5 to 39.5 us at the
       sign-off corners, and an idle release showed a data pulse 29 us after blank, because the timer discharged
       a precharged cmim through rppd to a trip near the NMOS threshold.
     - serious
     - Blank is a copy of the slicer's bias current ramping a cmim capacitor against the slicer's own reference
       on rppd, so it follows the rc of the reference over the bias current and lengthens where the envelope
       path is slow (ss, cold), whatever Vtn and VDD.
     - make crossings at all four crossings, both wake releases (runs/crossings.md).
   * - G2
     - Q spread with a sigma of 0.46 over 20 extracted samples at fast (5.47 to 7.42 around 6.33), because gm1
       reached BP through single-unit mirrors near weak inversion and was sized on schematic poles.
     - moderate
     - The X- and O-stage mirrors run in strong inversion and gm1 is sized on the extracted core. The nominal Q
       at fast stays above its centre, because the excess phase grows with the untrimmed f0 (design notes).
     - The project row core_q_mismatch of signoff/filter_core.toml: Q over 20 extracted samples at tt, slow
       and fast, mean plus and minus three sigma within 4.5 to 7.5.
   * - G3
     - Six threshold samples stopped with 'timestep too small' at the same instants in every run. Sample 12
       was traced to the start-up leaker's stack, which floated near 0 V in power-down and diverged at release.
     - serious
     - Every inner node is defined in power-down, the leaker first. The bgood delay and blank are current ramps
       into cmim capacitors against biased comparators. pd and pdb release over about 1 us through starved
       inverters, and the start-up injector is degenerated to about 4 uA. The consumers still park on pd and pdb,
       because parking them until run broke the DC operating point (design notes).
     - Every threshold sample at every corner and the startup bench at every corner give a value.
   * - G4
     - Sign-off took 84 to 115 minutes on 8 cores. The extracted core held 975 MOS instances, D2 and D3 carried
       the rectifier's 26-unit copy, the pattern bench ran 3.3 ms and the skip-trim fault reran it at three
       corners.
     - serious
     - The rectifier copy sits beside D1 alone, fingers and dummies stand where layout and matching need them
       (461 MOS instances), the pattern bench runs the word and one bit (1.275 ms), the bursts are a recorded
       run, the trim search reads the coil gain from its own sweeps, and the skip-trim fault aims at the wake
       bench.
     - ``make layout`` and .ci/run print the MOS count (budget 500), and .ci/run prints its time.
   * - G5
     - The operating-point bench printed ngspice's transient fallback as a second DC solution (bgood and run
       low, VCM at 0.435 VDD at code 9).
     - moderate
     - runs/receiver_op.py runs each code in its own ngspice and counts a transient fallback as a failure.
     - runs/receiver_op.md lists every code at tt, slow and fast.
   * - G6
     - The lowest-threshold part at slow (3.13 mV) stretched a lone '1' by 42%, past the 40% limit.
     - serious
     - The slicer's reference resistors are 20% longer, which moves the band to about 3.8 to 5.6 mV at the coil.
     - The threshold row over 20 samples at every corner, and R5 (the pattern on the lowest-threshold sample at
       tt, slow and fast) in runs/review.md.
   * - G7
     - The stability bench loaded a follower copy with 20 pF; the receiver presents far less, leaving the VCM
       follower 32 degrees.
     - serious
     - Zero resistor 260 to 50 kOhm.
     - The stability row, with the loop opened inside the receiver.
   * - G8
     - Slow parts read above 6 mV at 125 C, because the threshold rose about 0.2% a kelvin with ith flat.
     - serious
     - ith falls with temperature like the coil-to-envelope gain.
     - threshold_hot and idle_toggles_hot at 125 C.
