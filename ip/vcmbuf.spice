.subckt vcmbuf inp inn out ib vdd vss pd pdb

* bias
xbias_in ib ib vss vss sg13_hv_nmos w=4u l=4u ng=1 $ 0.1 uA input, long l for matching
xbias_sink pbias ib vss vss sg13_hv_nmos w=4u l=4u ng=1 $ 1:1 copy into the pmos diode
xbias_diode pbias pbias vdd vdd sg13_hv_pmos w=2u l=2u ng=1 $ 0.1 uA reference for the tail and the pull-up
xtail tail pbias vdd vdd sg13_hv_pmos w=40u l=2u ng=20 $ 2 uA tail
xpullup out pbias vdd vdd sg13_hv_pmos w=120u l=2u ng=60 $ 6 uA, covers 1 uA dc return either way

* input pair
xpair_plus x inp tail vdd sg13_hv_pmos w=20u l=1u ng=2 $ short and narrow, keeps the fold pole clear of the crossover
xpair_minus fold inn tail vdd sg13_hv_pmos w=20u l=1u ng=2 $ short and narrow, keeps the fold pole clear of the crossover
xload_diode fold fold vss vss sg13_hv_nmos w=2u l=1u ng=1 $ small gates for the same reason
xload x fold vss vss sg13_hv_nmos w=2u l=1u ng=1

* shunt output
xshunt out x vss vss sg13_hv_nmos w=60u l=1u ng=6 $ 6 uA, wide for gm at the shunt

* x is the dominant pole and rz adds the zero that keeps the 20 pf load stable
xzero x comp vss rppd w=0.5u l=300u b=0 $ 156 kohm zero, higher values lose margin to the fold pole
xcomp comp vss cap_cmim w=26u l=26u $ 1 pf for 45 degrees, sets zout at 125 khz
xwire_x x vss cparasitic c=20f

* power-down
xpark_pbias pbias pdb vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xpark_ib ib pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xpark_fold fold pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xpark_x x pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xpark_out out pd vss vss sg13_hv_nmos w=4u l=0.5u ng=1 $ holds vcm with 20 pf on it

.ends vcmbuf
