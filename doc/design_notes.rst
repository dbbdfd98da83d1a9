Design notes
============

Each entry is a design failure met while the blocks were built, with its cause and the fix. Figures are from
schematic simulations at the corner named.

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

Bias
----

Master current low
   The first beta multiplier gave 85.8 nA instead of 100 nA, because the hand estimate left out the weak-inversion
   slope and body effect of the multiple device. The core resistor was shortened from 1396 um to 1200 um.

Threshold current not flat
   ith was 170 nA and fell slightly with temperature, because the V_GS/R part was too large. Its resistor was raised
   from 1.3 MOhm to 1.6 MOhm, which gives 150 nA within 1.1% from -40 C to 125 C.

VCM buffer margin
   The first VCM buffer had 17 degrees of phase margin and 439 Ohm at 125 kHz, because the pole at its folding
   node sat near the crossover. The currents were doubled, the pair and mirror made short and narrow, and the
   zero network changed to 156 kOhm and 1 pF, giving 46 to 50 degrees.

bgood before the bias
   bgood rose 0.16 us after release, because the buffer charged vcm faster than the divider taps rose, so the
   window passed against an unsettled reference.
