* widths of the devices in design/targets.toml are written by design/size.py
.subckt rectifier in out ibr vcm vdd vss pd

* bias from ibr
xmb0 ibr ibr vss vss sg13_hv_nmos w=0.6u l=10u ng=1 ; 100 nA unit, v_ov 0.21 V
xmb1 tail ibr vss vss sg13_hv_nmos w=2.4u l=10u ng=4 ; 400 nA input loop tail for slew across the crossover
xmb2 sa ibr vss vss sg13_hv_nmos w=4.8u l=10u ng=8 ; 800 nA each side, so the servo reaches +-1.6 uA
xmb3 sb ibr vss vss sg13_hv_nmos w=4.8u l=10u ng=8
xmb4 bp ibr vss vss sg13_hv_nmos w=0.6u l=10u ng=1
xmp0 bp bp vdd vdd sg13_hv_pmos w=1u l=10u ng=1 ; 100 nA unit, v_ov 0.22 V
xmp1 gn bp vdd vdd sg13_hv_pmos w=1u l=20u ng=1 ; 50 nA battery source, half a unit
xmb5 gp ibr vss vss sg13_hv_nmos w=0.6u l=20u ng=1 ; 50 nA battery sink, half a unit

* input loop amplifier
xma1 da vcm tail vss sg13_hv_nmos w=1.00u l=8u ng=1 ; moderate inversion, more slew for a given gm
xma2 gn in tail vss sg13_hv_nmos w=1.00u l=8u ng=1
xma3 da da vdd vdd sg13_hv_pmos w=2u l=10u ng=2 ; two units at 200 nA
xma4 gn da vdd vdd sg13_hv_pmos w=2u l=10u ng=2
xcc gn vss cap_cmim w=11.5u l=11.5u ; 200 fF, crossover 250 kHz idle and 700 kHz at 400 nA
* the followers give in only 0.3 uS when idle, so 1 MOhm to vcm holds the input pole near 1 MHz;
* the loop keeps in at vcm, so the resistor takes little of the signal.
xrin in vcm vss rppd w=0.5u l=1920u b=0

* class-ab battery
xmnr gn gn r vss sg13_hv_nmos w=10u l=1u ng=10 ; ten times the follower
xmpr gp gp r vdd sg13_hv_pmos w=28u l=1u ng=28 ; seven times the follower, 6 nA quiescent

* input followers
xmn dn gn in vss sg13_hv_nmos w=1u l=1u ng=1 ; sources the negative half into in
xmp dp gp in vdd sg13_hv_pmos w=4u l=1u ng=4 ; takes the positive half out of in, wide for gate room at 2.7 V and -40 C

* negative half to out
xmt1 dn dn vdd vdd sg13_hv_pmos w=2u l=20u ng=1 ; 40 um2, 1% matching at 150 nA
xmo1 out dn vdd vdd sg13_hv_pmos w=2u l=20u ng=1
xms1 s dn vdd vdd sg13_hv_pmos w=0.5u l=20u ng=1 ; quarter copy for the servo

* positive half to out
xmh1 dp dp vss vss sg13_hv_nmos w=1.6u l=25u ng=1 ; 40 um2, 1.6% matching at 150 nA
xmh2 x dp vss vss sg13_hv_nmos w=1.6u l=25u ng=1
xms2 s dp vss vss sg13_hv_nmos w=0.4u l=25u ng=1 ; quarter copy for the servo
xmt2 x x vdd vdd sg13_hv_pmos w=2u l=20u ng=1
xmo2 out x vdd vdd sg13_hv_pmos w=2u l=20u ng=1

* dc servo
* the servo capacitor returns to vcm and is shorted in power-down, so s rises with vcm at release and the
* servo starts from zero correction instead of slewing up from vss.
xcs s vcm cap_cmim w=45u l=45u ; 3 pF with the quarter copies and 2.9 uS sets 38 kHz
xmsa ds s sa vss sg13_hv_nmos w=16u l=2u ng=4
xmsb in vcm sb vss sg13_hv_nmos w=16u l=2u ng=4
xrs sa sb vss rppd w=0.5u l=900u b=0 ; 470 kOhm keeps s within 0.55 V of vcm over the range
xmsc ds ds vdd vdd sg13_hv_pmos w=8u l=10u ng=8 ; eight units, 800 nA at balance
xmsd in ds vdd vdd sg13_hv_pmos w=8u l=10u ng=8

* power-down
xpi pdb pd vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
xni pdb pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xsw1 ibr pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xsw2 in pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xsw3 gn pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xsw4 gp pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xsw5 s pd vcm vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xsw6 dp pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xsw7 bp pdb vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
xsw8 da pdb vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
xsw9 dn pdb vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
xsw10 x pdb vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
xsw11 ds pdb vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
xsw12 r pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* servo range
* env is held at vss while xmsa carries less than an eighth of its balance current, that is while the servo sits
* at the end of its range. the servo's nanoamp branches come up last in gmin stepping, and without the hold env
* crossed the slicer's hysteresis on the way, where the stepping of the operating point failed.
xmse within ds vdd vdd sg13_hv_pmos w=1u l=10u ng=1 ; one unit of xmsc, 100 nA at balance
xmsf within ibr vss vss sg13_hv_nmos w=0.6u l=80u ng=1 ; 12.5 nA
xmsg beyond within vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
xmsh beyond within vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xmsi out beyond vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xsw13 within pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* wire loads
xwire_s s vss cparasitic c=10f
xwire_dn dn vss cparasitic c=5f
xwire_dp dp vss cparasitic c=5f
xwire_x x vss cparasitic c=5f
xwire_gn gn vss cparasitic c=5f
xwire_gp gp vss cparasitic c=5f
xwire_within within vss cparasitic c=5f
xwire_beyond beyond vss cparasitic c=5f

.ends rectifier
