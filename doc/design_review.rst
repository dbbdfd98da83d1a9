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
       (``benches/trim_search.inc``), drives trim_lv0..3 with it and then runs at the corner. The search runs in
       the time domain from a power-down release and measures the band-pass response at 112.5 kHz and
       137.5 kHz. It prints ``trim_code``, ``trim_f0_khz`` and ``trim_q``, and failing figures when it found no
       code.
     - pattern, wake, threshold and supply print the code at every corner. The planted fault that skips the
       search is not built yet (signoff/pending).
   * - R2
     - VCM was both the filter reference and the sink of X, test and unused output currents, with C1 and C2 on
       VSS. A 1 kOhm follower raised Q from 5.5 to 6.7, and supply ripple read as carrier.
     - serious
     - VCM is the one signal ground of the filter: X returns, Y references, O references and the bottom plates of
       C1 and C2 all sit on it. The follower is held below 250 Ohm at 125 kHz.
     - The stability bench prints ``vcm_zout_ohm``. The runs with 1 kOhm in series and from VDD ripple to BP
       are listed in signoff/pending until they are recorded in runs/.
   * - R3
     - After release the filter rings from VCM to its offset point while the servo passes the step, so an idle
       part can toggle once blank ends.
     - serious
     - run waits for bgood (bias up and VCM inside its window), and blank holds the envelope for at least 30 us
       after run.
     - The idle segment of the threshold bench runs in every sample at every corner (idle_toggles), and the wake
       bench counts edges after an idle release (wake_glitches).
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
     - The pattern run at typical with the lowest threshold sample is not recorded yet (signoff/pending).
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
     - f0 against carrier amplitude at slow is not recorded yet (signoff/pending).
   * - S1
     - The correlator cut its 64 kHz samples into groups of eight from reset, with no search for bit
       boundaries. A pattern starting four samples into a group gives ties in six of nine groups, and wake never
       rises although the data is clean.
     - serious
     - The correlator keeps the last 64 samples, decides each bit from the middle samples of its eight, and
       compares at every clock.
     - Not built yet. Its bench must run all eight start phases with pulses 40% wide and 40% narrow
       (signoff/pending).
