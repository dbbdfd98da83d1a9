* widths of the devices in design/targets.toml are written by design/size.py
.subckt dvcccta y1 y2 x z zc op on onc ib1 ib2 vcm vdd vss pd
xcore y1 y2 x z zc op on onc oup odown ocas ib1 ib2 vcm vdd vss pd conveyor
.ends

* the o-stage mirror gates oup, odown and ocas are ports, so that d1 alone can carry the rectifier's copy
.subckt conveyor y1 y2 x z zc op on onc oup odown ocas ib1 ib2 vcm vdd vss pd

* x stage bias
* nmos cascodes hold the copy's drain at the diode's v_gs, and a wide-swing pmos cascode holds the
* tail mirror's drains one overdrive below vdd while the tail itself rides at vdd/2 plus the pair's v_sg.
xm1c ib1 ib1 xsink vss sg13_hv_nmos w=2u l=2u ng=1 $ cascode diode
xm1 xsink xsink vss vss sg13_hv_nmos w=2.2u l=30u ng=1 $ overdrive 0.2 v at 150 na
xm2 xcopy xsink vss vss sg13_hv_nmos w=2.2u l=30u ng=1 $ 1:1 copy of ib1
xm2c xtailgate ib1 xcopy vss sg13_hv_nmos w=2u l=2u ng=1
xm2b xcascode xsink vss vss sg13_hv_nmos w=0.3u l=10u ng=1 $ about 0.4 ib1 for the cascode bias
xm3b xcascode xcascode vdd vdd sg13_hv_pmos w=0.3u l=30u ng=1 $ 0.4 v above the cascodes
xm3 xsource xtailgate vdd vdd sg13_hv_pmos w=6.8u l=10u ng=1
xm3c xtailgate xcascode xsource vdd sg13_hv_pmos w=6.8u l=2u ng=1
xm4 xfeed xtailgate vdd vdd sg13_hv_pmos w=28.9u l=10u ng=4 $ 28.9/6.8 = 17/4 sets rx2 and rx3 near 127k
xm4c xtail xcascode xfeed vdd sg13_hv_pmos w=28.9u l=2u ng=4
xm2p xcopy pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ park switch
xm3p xcascode pdb vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 $ park switch
xm3q xsource pdb vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 $ park switch
xm4p xfeed pdb vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 $ park switch

* x stage pair and loads
* x returns to vcm in every instance, so the x follower is reduced to a pmos pair with
* 1/rx = i_tail/(2 n ut). the pair compresses where a class-ab stage would expand.
xm5 xleft y1 xtail xtail sg13_hv_pmos w=77.87u l=1u ng=6 $ wide for weak inversion at 0.3 ua, own well
xm6 xright y2 xtail xtail sg13_hv_pmos w=77.87u l=1u ng=6 $ wide for weak inversion at 0.3 ua, own well
xm7 xleft xleft vss vss sg13_hv_nmos w=0.52u l=4u ng=1 $ strong inversion, area against the mirror pole
xm8 xright xright vss vss sg13_hv_nmos w=0.52u l=4u ng=1 $ strong inversion, area against the mirror pole
xm9 xup_c xright vss vss sg13_hv_nmos w=0.52u l=4u ng=1 $ 1:1 copy of right half
xm10 xup xup vdd vdd sg13_hv_pmos w=0.90u l=2u ng=1 $ strong inversion, area against the mirror pole

* conveyed currents
xm11 x xup vdd vdd sg13_hv_pmos w=0.90u l=2u ng=1 $ 1:1 with xm10
xm12 x_c xleft vss vss sg13_hv_nmos w=0.52u l=4u ng=1 $ 1:1 with xm7
xm13 z xup vdd vdd sg13_hv_pmos w=0.90u l=2u ng=1 $ 1:1 with xm10
xm14 z_c xleft vss vss sg13_hv_nmos w=0.52u l=4u ng=1 $ 1:1 with xm7
xm15 zc xup vdd vdd sg13_hv_pmos w=0.90u l=2u ng=1 $ 1:1 with xm10
xm16 zc_c xleft vss vss sg13_hv_nmos w=0.52u l=4u ng=1 $ 1:1 with xm7

* x stage cascodes
* hv nmos changes its current by 6 to 9 %/V at l = 2u, so every nmos copy sits under a cascode biased at
* two stacked v_gs, which holds its drain at the diode's own v_gs.
xm50 xcas xtailgate vdd vdd sg13_hv_pmos w=3u l=4u ng=1 $ one tail unit feeds the cascode bias
xm51 xcas xcas xstack vss sg13_hv_nmos w=0.45u l=2u ng=1 $ upper diode
xm52 xstack xstack vss vss sg13_hv_nmos w=0.45u l=2u ng=1 $ lower diode
xm53 xup xcas xup_c vss sg13_hv_nmos w=4u l=1u ng=1 $ cascode of xm9
xm54 x xcas x_c vss sg13_hv_nmos w=4u l=1u ng=1 $ cascode of xm12
xm55 z xcas z_c vss sg13_hv_nmos w=4u l=1u ng=1 $ cascode of xm14
xm56 zc xcas zc_c vss sg13_hv_nmos w=4u l=1u ng=1 $ cascode of xm16

* o stage bias
xm17c ib2 ib2 osink vss sg13_hv_nmos w=2u l=2u ng=1 $ cascode diode
xm17 osink osink vss vss sg13_hv_nmos w=1.8u l=30u ng=1 $ overdrive 0.2 v at 120 na
xm18 ocopy osink vss vss sg13_hv_nmos w=1.8u l=30u ng=1 $ 1:1 copy of ib2
xm18c otailgate ib2 ocopy vss sg13_hv_nmos w=2u l=2u ng=1
xm18b ocascode osink vss vss sg13_hv_nmos w=0.3u l=10u ng=1 $ about 0.5 ib2 for the cascode bias
xm19b ocascode ocascode vdd vdd sg13_hv_pmos w=0.3u l=30u ng=1 $ 0.4 v above the cascodes
xm19 osource otailgate vdd vdd sg13_hv_pmos w=2.45u l=20u ng=1
xm19c otailgate ocascode osource vdd sg13_hv_pmos w=2.45u l=2u ng=1
xm20 ofeed otailgate vdd vdd sg13_hv_pmos w=3.46u l=20u ng=1 $ 3.46/2.45 raises gm1 to cover the loop excess phase
xm20c otail ocascode ofeed vdd sg13_hv_pmos w=3.46u l=2u ng=1
xm18p ocopy pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ park switch
xm19p ocascode pdb vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 $ park switch
xm19q osource pdb vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 $ park switch
xm20p ofeed pdb vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 $ park switch

* o stage pair and loads
xm21 oleft z otail otail sg13_hv_pmos w=77.87u l=1u ng=6 $ same as the x pair, so n cancels in a0 and q
xm22 oright vcm otail otail sg13_hv_pmos w=77.87u l=1u ng=6 $ same as the x pair, so n cancels in a0 and q
xm23 oleft oleft vss vss sg13_hv_nmos w=0.64u l=20u ng=1 $ strong inversion, long for the area that holds gm1
xm24 oright oright vss vss sg13_hv_nmos w=0.64u l=20u ng=1 $ strong inversion, long for the area that holds gm1
xm25 oup_c oright vss vss sg13_hv_nmos w=0.64u l=20u ng=1 $ 1:1 copy of right half
xm26 oup oup vdd vdd sg13_hv_pmos w=4.07u l=3u ng=1 $ unit of the o+ copy
xm27 odown_c oleft vss vss sg13_hv_nmos w=0.64u l=20u ng=1 $ 1:1 copy of left half
xm28 odown odown vdd vdd sg13_hv_pmos w=0.85u l=8u ng=1 $ strong inversion, unit of the o- mirror

* o+ unit, the lp output of d2
xm29 op oup vdd vdd sg13_hv_pmos w=4.07u l=3u ng=1 $ 1:1 with xm26
xm30 op_c oleft vss vss sg13_hv_nmos w=0.64u l=20u ng=1 $ 1:1 with xm23

* o- and its copy
xm31 on odown vdd vdd sg13_hv_pmos w=0.85u l=8u ng=1 $ 1:1 with xm28
xm32 on_c oright vss vss sg13_hv_nmos w=0.64u l=20u ng=1 $ 1:1 with xm24
xm33 onc odown vdd vdd sg13_hv_pmos w=0.85u l=8u ng=1 $ 1:1 with xm28
xm34 onc_c oright vss vss sg13_hv_nmos w=0.64u l=20u ng=1 $ 1:1 with xm24

* o stage cascodes
xm57 ocas otailgate vdd vdd sg13_hv_pmos w=3u l=4u ng=1 $ feeds the cascode bias
xm58 ocas ocas ostack vss sg13_hv_nmos w=0.42u l=3u ng=1 $ upper diode
xm59 ostack ostack vss vss sg13_hv_nmos w=0.42u l=3u ng=1 $ lower diode
xm60 oup ocas oup_c vss sg13_hv_nmos w=2u l=1u ng=1 $ cascode of xm25
xm61 odown ocas odown_c vss sg13_hv_nmos w=2u l=1u ng=1 $ cascode of xm27
xm62 op ocas op_c vss sg13_hv_nmos w=2u l=1u ng=1 $ cascode of xm30
xm63 on ocas on_c vss sg13_hv_nmos w=2u l=1u ng=1 $ cascode of xm32
xm64 onc ocas onc_c vss sg13_hv_nmos w=2u l=1u ng=1 $ cascode of xm34

* power-down
xm35 pdb pd vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 $ minimum inverter
xm36 pdb pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ minimum inverter
xm37 ib1 pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ park switch
xm38 ib2 pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ park switch
xm39 xleft pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ park switch
xm40 xright pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ park switch
xm41 oleft pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ park switch
xm42 oright pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ park switch
xm43 xtail pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ park switch
xm44 otail pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ park switch
xm45 xtailgate pdb vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 $ park switch
xm46 otailgate pdb vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 $ park switch
xm47 xup pdb vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 $ park switch
xm48 oup pdb vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 $ park switch
xm49 odown pdb vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 $ park switch
xm65 xcas pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ park switch
xm66 ocas pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ park switch

.ends

* o+ scaled by 24 for the rectifier, in d1 alone
* the left half is taken from odown through a strong-inversion copy into a diode of the copy's own unit,
* because 24 units on oleft would put a pole near 250 khz into the damping path.
.subckt rectifier_drive op oup odown ocas vdd vss pd
xm73 sink odown vdd vdd sg13_hv_pmos w=0.85u l=8u ng=1 $ 1:1 with xm28
xm74 sink sink vss vss sg13_hv_nmos w=1.95u l=3u ng=1 $ unit of the o+ copy
xm75 op oup vdd vdd sg13_hv_pmos w=97.68u l=3u ng=24 $ 24 units of xm26 give 49 us to iop at 125 khz
xm76 op_c sink vss vss sg13_hv_nmos w=46.80u l=3u ng=24 $ 24 units of xm74
xm77 op ocas op_c vss sg13_hv_nmos w=52u l=1u ng=4 $ cascode of xm76
xm78 sink pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ park switch
.ends
