* widths of the devices in design/targets.toml are written by design/size.py
.subckt rectifier in out ibr vcm vdd vss pd

* bias from ibr
xmb0 ibr ibr vss vss sg13_hv_nmos w=4u l=4u ng=4 ; four 25 nA units, long L for matching
xmb1 tail ibr vss vss sg13_hv_nmos w=16u l=4u ng=16 ; 400 nA input loop tail for slew across the crossover
xmb2 tails ibr vss vss sg13_hv_nmos w=4u l=4u ng=4 ; 100 nA servo tail, covers 50 nA offset
xmb3 bp ibr vss vss sg13_hv_nmos w=1u l=4u ng=1 ; 25 nA for the class-ab stack
xmb4 gp ibr vss vss sg13_hv_nmos w=1u l=4u ng=1 ; 25 nA stack sink
xmp0 bp bp vdd vdd sg13_hv_pmos w=1u l=4u ng=1
xmp1 gn bp vdd vdd sg13_hv_pmos w=1u l=4u ng=1 ; 25 nA stack source

* quiescent offset removal
xmq1 out ibr q1 vss sg13_hv_nmos w=1u l=4u ng=1 ; five units in series sink 5 nA, half the idle 2 iq
xmq2 q1 ibr q2 vss sg13_hv_nmos w=1u l=4u ng=1
xmq3 q2 ibr q3 vss sg13_hv_nmos w=1u l=4u ng=1
xmq4 q3 ibr q4 vss sg13_hv_nmos w=1u l=4u ng=1
xmq5 q4 ibr vss vss sg13_hv_nmos w=1u l=4u ng=1

* input loop amplifier
xma1 da vcm tail vss sg13_hv_nmos w=1.00u l=8u ng=1 ; moderate inversion, more slew for a given gm
xma2 gn in tail vss sg13_hv_nmos w=1.00u l=8u ng=1
xma3 da da vdd vdd sg13_hv_pmos w=2u l=4u ng=1
xma4 gn da vdd vdd sg13_hv_pmos w=2u l=4u ng=1
xcc gn vss cap_cmim w=5u l=5u ; 38 fF keeps the loop crossover below the input pole

* class-ab battery
xmnr gn gn r vss sg13_hv_nmos w=5u l=1u ng=5 ; five times the follower, 5 nA quiescent
xmpr gp gp r vdd sg13_hv_pmos w=5u l=1u ng=5 ; five times the follower, 5 nA quiescent

* input followers
xmn dn gn in vss sg13_hv_nmos w=1u l=1u ng=1 ; sinks the negative half
xmp dp gp in vdd sg13_hv_pmos w=1u l=1u ng=1 ; takes the positive half

* negative half to out
xmt1 dn dn vdd vdd sg13_hv_pmos w=8u l=2u ng=4 ; 1:1 with the output
xmo1 out dn vdd vdd sg13_hv_pmos w=8u l=2u ng=4
xms1 s dn vdd vdd sg13_hv_pmos w=2u l=2u ng=1 ; quarter copy for the servo

* positive half to out
xmb5 dp dp vss vss sg13_hv_nmos w=8u l=8u ng=4 ; long L, drains sit 0.4 V and 2.8 V
xmb6 x dp vss vss sg13_hv_nmos w=8u l=8u ng=4
xms2 s dp vss vss sg13_hv_nmos w=2u l=8u ng=1 ; quarter copy for the servo
xmt2 x x vdd vdd sg13_hv_pmos w=8u l=2u ng=4
xmo2 out x vdd vdd sg13_hv_pmos w=8u l=2u ng=4

* dc servo
xcs s vss cap_cmim w=39u l=39u ; 2.3 pF with the quarter copies sets 20 kHz
xmsa ds s tails vss sg13_hv_nmos w=4u l=2u ng=1 ; weak inversion, gm 1.4 uS
xmsb in vcm tails vss sg13_hv_nmos w=4u l=2u ng=1
xmsc ds ds vdd vdd sg13_hv_pmos w=2u l=4u ng=1
xmsd in ds vdd vdd sg13_hv_pmos w=2u l=4u ng=1

* power-down
xpi pdb pd vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
xni pdb pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xsw1 ibr pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xsw2 in pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xsw3 gn pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xsw4 gp pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xsw5 s pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xsw6 dp pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xsw7 bp pdb vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
xsw8 da pdb vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
xsw9 dn pdb vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
xsw12 r pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xsw10 x pdb vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
xsw11 ds pdb vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1

.ends rectifier
