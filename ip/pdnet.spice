.subckt pdnet pd_lv trim_lv0 trim_lv1 trim_lv2 trim_lv3 bgood vdd vddd vss pd pdb trim0 trim1 trim2 trim3 run blank

* level shifters
xlpd pd_lv pd pdb vdd vddd vss levelshift
xlt0 trim_lv0 trim0 trimb0 vdd vddd vss levelshift
xlt1 trim_lv1 trim1 trimb1 vdd vddd vss levelshift
xlt2 trim_lv2 trim2 trimb2 vdd vddd vss levelshift
xlt3 trim_lv3 trim3 trimb3 vdd vddd vss levelshift

* run
xpr1 runb pdb vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
xpr2 runb bgood vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
xnr1 runb pdb nr vss sg13_hv_nmos w=1u l=0.45u ng=1
xnr2 nr bgood vss vss sg13_hv_nmos w=1u l=0.45u ng=1
* run unparks the filter and starts the blank timer over about half a microsecond, not in a few ns
xpr3 run runb vdd vdd sg13_hv_pmos w=0.6u l=10u ng=1 ; starved, 1 to 3 ua into xcrun
xnr3 run runb vss vss sg13_hv_nmos w=0.3u l=10u ng=1 ; starved, parks within 1 us
xcrun run vss cap_cmim w=25.8u l=25.8u ; 1 pf

* blank timer
* the capacitor is precharged to vdd while run is low and discharges through the resistor once run rises. the
* resistor sits between the switch and vss, so it idles at vss in both states; with both ends at vdd its model
* leaves its vmax and the operating point of the receiver is lost.
xpch ct run vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ; precharge while run is low
xnsw ct run rt vss sg13_hv_nmos w=2u l=0.45u ng=1 ; opens the discharge when run rises
xrt rt vss vss rppd w=0.5u l=4080u b=0 ; 2.12 MOhm, 21 us with the capacitor
xct ct vss cap_cmim w=81.6u l=81.6u ; 10 pF

* threshold near the nmos threshold
xndt det ct vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ; strong, the trip tracks vtn and offsets the rc spread
xpd1 det ct pd1 vdd sg13_hv_pmos w=0.3u l=10u ng=1 ; weak stack limits the crowbar current
xpd2 pd1 ct pd2 vdd sg13_hv_pmos w=0.3u l=10u ng=1
xpd3 pd2 ct vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1
xpark_pd1 pd1 pdb vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1 ; stack nodes held at vdd in power-down, as in the bias
xpark_pd2 pd2 pdb vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1

* schmitt trigger
xps1 ps det vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
xps2 done det ps vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
xns2 done det ns vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xns1 ns det vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xps3 ps done vss vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
xns3 ns done vdd vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* blank, high while det is low
xpb1 doneb done vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xnb1 doneb done vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xpb blank doneb vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xnb blank doneb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* wire loads
xwire_runb runb vss cparasitic c=5f
xwire_run run vss cparasitic c=5f
xwire_rt rt vss cparasitic c=5f
xwire_det det vss cparasitic c=5f
xwire_done done vss cparasitic c=5f
xwire_doneb doneb vss cparasitic c=5f
xwire_ps ps vss cparasitic c=5f
xwire_ns ns vss cparasitic c=5f
xwire_blank blank vss cparasitic c=5f
xwire_nr nr vss cparasitic c=5f

.ends pdnet
