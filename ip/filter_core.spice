.subckt filter_core inp inn vcm bp lp hp iop ib1_1 ib1_2 ib1_3 ib2_1 ib2_2 ib2_3 vdd vss pd run

* input and damping
xd1 inp inn vcm bp hp vcm bp hp d1_oup d1_odown d1_ocas ib1_1 ib2_1 vcm vdd vss pd conveyor

* rectifier drive
xd1o iop d1_oup d1_odown d1_ocas vdd vss pd rectifier_drive

* second integrator
xd2 bp vcm vcm lowpass vcm lp vcm vcm ib1_2 ib2_2 vcm vdd vss pd dvcccta

* loop feedback
xd3 vcm lowpass vcm bp hp vcm vcm vcm ib1_3 ib2_3 vcm vdd vss pd dvcccta

* integrating capacitors
xc1 bp vcm cap_cmim w=81.6u l=81.6u $ 10 pf sets f0 with rx2 and rx3
xc2 lowpass vcm cap_cmim w=81.6u l=81.6u $ 10 pf sets f0 with rx2 and rx3

* coil common mode
xrp1 inp inp_1 vss rppd w=0.5u l=480u b=0 $ 244k segment, 2.4m in all
xrp2 inp_1 inp_2 vss rppd w=0.5u l=480u b=0 $ 244k segment, 2.4m in all
xrp3 inp_2 inp_3 vss rppd w=0.5u l=480u b=0 $ 244k segment, 2.4m in all
xrp4 inp_3 inp_4 vss rppd w=0.5u l=480u b=0 $ 244k segment, 2.4m in all
xrp5 inp_4 inp_5 vss rppd w=0.5u l=480u b=0 $ 244k segment, 2.4m in all
xrp6 inp_5 inp_6 vss rppd w=0.5u l=480u b=0 $ 244k segment, 2.4m in all
xrp7 inp_6 inp_7 vss rppd w=0.5u l=480u b=0 $ 244k segment, 2.4m in all
xrp8 inp_7 inp_8 vss rppd w=0.5u l=480u b=0 $ 244k segment, 2.4m in all
xrp9 inp_8 inp_9 vss rppd w=0.5u l=480u b=0 $ 244k segment, 2.4m in all
xrp10 inp_9 vcm vss rppd w=0.5u l=480u b=0 $ 244k segment, 2.4m in all
xrn1 inn inn_1 vss rppd w=0.5u l=480u b=0 $ 244k segment, 2.4m in all
xrn2 inn_1 inn_2 vss rppd w=0.5u l=480u b=0 $ 244k segment, 2.4m in all
xrn3 inn_2 inn_3 vss rppd w=0.5u l=480u b=0 $ 244k segment, 2.4m in all
xrn4 inn_3 inn_4 vss rppd w=0.5u l=480u b=0 $ 244k segment, 2.4m in all
xrn5 inn_4 inn_5 vss rppd w=0.5u l=480u b=0 $ 244k segment, 2.4m in all
xrn6 inn_5 inn_6 vss rppd w=0.5u l=480u b=0 $ 244k segment, 2.4m in all
xrn7 inn_6 inn_7 vss rppd w=0.5u l=480u b=0 $ 244k segment, 2.4m in all
xrn8 inn_7 inn_8 vss rppd w=0.5u l=480u b=0 $ 244k segment, 2.4m in all
xrn9 inn_8 inn_9 vss rppd w=0.5u l=480u b=0 $ 244k segment, 2.4m in all
xrn10 inn_9 vcm vss rppd w=0.5u l=480u b=0 $ 244k segment, 2.4m in all

* park to vcm
xm1 bp pd vcm vss sg13_hv_nmos w=1u l=0.45u ng=1 $ parks while vcm sits at vss
xm2 bp run vcm vdd sg13_hv_pmos w=2u l=0.4u ng=1 $ parks while run is low
xm3 lowpass pd vcm vss sg13_hv_nmos w=1u l=0.45u ng=1 $ parks while vcm sits at vss
xm4 lowpass run vcm vdd sg13_hv_pmos w=2u l=0.4u ng=1 $ parks while run is low
xm5 hp pd vcm vss sg13_hv_nmos w=1u l=0.45u ng=1 $ parks while vcm sits at vss
xm6 hp run vcm vdd sg13_hv_pmos w=2u l=0.4u ng=1 $ parks while run is low

.ends
