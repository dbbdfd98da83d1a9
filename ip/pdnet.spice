.subckt pdnet pd_lv trim_lv0 trim_lv1 trim_lv2 trim_lv3 bgood vdd vddd vss pd pdb trim0 trim1 trim2 trim3 run hold

* level shifters
xlpd pd_lv pd_latch pdb_latch vdd vddd vss levelshift
xlt0 trim_lv0 trim0 trimb0 vdd vddd vss levelshift
xlt1 trim_lv1 trim1 trimb1 vdd vddd vss levelshift
xlt2 trim_lv2 trim2 trimb2 vdd vddd vss levelshift
xlt3 trim_lv3 trim3 trimb3 vdd vddd vss levelshift

* first phase, bias core and divider
* starved inverters into 1 pf release the park switches of the bias over about a microsecond, because the
* latch alone switches about sixty of them in a few ns
xpd_p pd pdb_latch vdd vdd sg13_hv_pmos w=0.6u l=10u ng=1 $ starved, 1 to 3 ua
xpd_n pd pdb_latch vss vss sg13_hv_nmos w=0.3u l=10u ng=1
xpd_c pd vss cap_cmim w=25.8u l=25.8u $ 1 pf
xpdb_p pdb pd_latch vdd vdd sg13_hv_pmos w=0.6u l=10u ng=1
xpdb_n pdb pd_latch vss vss sg13_hv_nmos w=0.3u l=10u ng=1
xpdb_c pdb vss cap_cmim w=25.8u l=25.8u $ 1 pf

* run, and hold until run
* hold resets the slicer's blank timer. it is taken ahead of the run driver, because one more slow stage in the
* chain from bgood made the plain operating point of the receiver fail
xpr1 hold pdb vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
xpr2 hold bgood vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
xnr1 hold pdb nr vss sg13_hv_nmos w=1u l=0.45u ng=1
xnr2 nr bgood vss vss sg13_hv_nmos w=1u l=0.45u ng=1
* run unparks the filter over about half a microsecond, not in a few ns
xpr3 run hold vdd vdd sg13_hv_pmos w=0.6u l=10u ng=1 $ starved, 1 to 3 ua into xcrun
xnr3 run hold vss vss sg13_hv_nmos w=0.3u l=10u ng=1 $ starved, parks within 1 us
xcrun run vss cap_cmim w=25.8u l=25.8u $ 1 pf

* wire loads
xwire_pd_latch pd_latch vss cparasitic c=5f
xwire_pdb_latch pdb_latch vss cparasitic c=5f
xwire_hold hold vss cparasitic c=5f
xwire_nr nr vss cparasitic c=5f

.ends pdnet

.subckt parkrelease run pd frun vdd vss

* timer from the release of pd
* the filter leaves its park with run, or with this timer at the latest. run follows vcm through bgood 15 to
* 24 us after release and the timer takes 50 to 100 us, so in a transient the filter still waits for run. at dc
* the ramp sits at vdd, so the park no longer closes a loop from vcm through bgood, which left the receiver's
* operating point at ff and 27 c to the transient fallback
xsource ramp pd vdd vdd sg13_hv_pmos w=0.5u l=400u ng=1 $ 0.06 to 0.16 ua, off in power-down
xreset ramp pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xctimer ramp vss cap_cmim w=57.7u l=57.7u $ 5 pf
xpe elapsedb ramp vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1 $ long, so the slow ramp draws little crossover current
xne elapsedb ramp vss vss sg13_hv_nmos w=0.5u l=10u ng=1
xpn elapsed elapsedb vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
xnn elapsed elapsedb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* run or elapsed
* the pull-down ends on elapsed rather than on a stack node, so no node floats in any state
xpr runb run vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
xnr runb run vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xpf1 frun runb vdd vdd sg13_hv_pmos w=0.6u l=10u ng=1 $ starved as the run driver, unparks over about half a microsecond
xpf2 frun elapsedb vdd vdd sg13_hv_pmos w=0.6u l=10u ng=1
xnf frun runb elapsed vss sg13_hv_nmos w=0.3u l=10u ng=1 $ starved, parks within 1 us
xcf frun vss cap_cmim w=25.8u l=25.8u $ 1 pf

* wire loads
xwire_ramp ramp vss cparasitic c=5f
xwire_elapsedb elapsedb vss cparasitic c=5f
xwire_elapsed elapsed vss cparasitic c=5f
xwire_runb runb vss cparasitic c=5f

.ends parkrelease
