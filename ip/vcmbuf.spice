.subckt vcmbuf inp inn out ib vdd vss pd pdb

* bias
xbias_in ib ib vss vss sg13_hv_nmos w=1u l=4u ng=1 $ 0.1 uA input, narrow so the sink stays small
xbias_sink pbias ib vss vss sg13_hv_nmos w=1u l=4u ng=1
xbias_diode pbias pbias vdd vdd sg13_hv_pmos w=2u l=2u ng=1 $ 0.1 uA reference for the pull-up and the servo tail
xsink x ib vss vss sg13_hv_nmos w=20u l=4u ng=4 $ 2 uA through the follower, narrow for a small drain at x
xpullup out pbias vdd vdd sg13_hv_pmos w=90u l=2u ng=45 $ 4.5 uA, leaves 2.5 uA in the shunt, 1 uA either way

* flipped follower
* inn is the follower source and carries its 2 uA, so inn must be tied to out outside the cell.
xfollower x gate inn inn sg13_hv_pmos w=40u l=0.5u ng=4 $ weak inversion for gm, own well on its source
xshunt out x vss vss sg13_hv_nmos w=40u l=0.5u ng=4 $ weak inversion for gm, small gate at x

* x sets the dominant pole; rz holds the gain above the zero low, so the loop crosses near 16 mhz at -20 db/decade
xzero x comp vss rppd w=0.5u l=96u b=0 $ 50 kohm, zero near 5 mhz on the x and vcm poles
xcomp comp vss cap_cmim w=21u l=21u $ 0.66 pf, vcm held below 250 ohm at 125 khz
xwire_x x vss cparasitic c=20f

* gate servo
xservo_tail servo_tail pbias vdd vdd sg13_hv_pmos w=4u l=2u ng=2 $ 0.2 uA
xservo_plus mirror inp servo_tail vdd sg13_hv_pmos w=8u l=2u ng=2
xservo_minus gate inn servo_tail vdd sg13_hv_pmos w=8u l=2u ng=2
xservo_diode mirror mirror vss vss sg13_hv_nmos w=2u l=4u ng=1
xservo_load gate mirror vss vss sg13_hv_nmos w=2u l=4u ng=1
xhold gate vss cap_cmim w=32u l=32u $ 1.5 pf, servo zero well below the follower loop crossover

* power-down
xpark_pbias pbias pdb vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xpark_ib ib pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xpark_mirror mirror pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xpark_gate gate pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xpark_x x pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xpark_out out pd vss vss sg13_hv_nmos w=4u l=0.5u ng=1 $ holds vcm at vss in power-down

.ends vcmbuf
