* widths of the devices in design/targets.toml are written by design/size.py
.subckt dvcccta y1 y2 x z zc op on onc ib1 ib2 vcm vdd vss pd

* x stage bias
* stacked nmos cascodes hold the copy's drain at the diode's v_gs, and a wide-swing pmos cascode holds the
* tail mirror's drains one overdrive below vdd while the tail itself rides at vdd/2 plus the pair's v_sg.
xm1c ib1 ib1 xsink vss sg13_hv_nmos w=2u l=2u ng=1 $ cascode diode
xm1 xsink xsink xsink_a vss sg13_hv_nmos w=2.2u l=10u ng=1 $ three in series, overdrive 0.2 v at 130 na
xm1_2 xsink_a xsink xsink_b vss sg13_hv_nmos w=2.2u l=10u ng=1
xm1_3 xsink_b xsink vss vss sg13_hv_nmos w=2.2u l=10u ng=1
xm2 xcopy xsink xcopy_a vss sg13_hv_nmos w=2.2u l=10u ng=1 $ 1:1 copy of ib1
xm2_2 xcopy_a xsink xcopy_b vss sg13_hv_nmos w=2.2u l=10u ng=1
xm2_3 xcopy_b xsink vss vss sg13_hv_nmos w=2.2u l=10u ng=1
xm2c xtailgate ib1 xcopy vss sg13_hv_nmos w=2u l=2u ng=1
xm2b xcascode xsink vss vss sg13_hv_nmos w=0.3u l=10u ng=1 $ about 0.4 ib1 for the cascode bias
xm3b xcascode_a xcascode vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1 $ three in series, 0.4 v above the cascodes
xm3b_2 xcascode_b xcascode xcascode_a vdd sg13_hv_pmos w=0.3u l=10u ng=1
xm3b_3 xcascode xcascode xcascode_b vdd sg13_hv_pmos w=0.3u l=10u ng=1
xm3 xsource xtailgate vdd vdd sg13_hv_pmos w=6.8u l=10u ng=4 $ unit 1.7u/10u, 4 units
xm3c xtailgate xcascode xsource vdd sg13_hv_pmos w=6.8u l=2u ng=4
xm4 xfeed xtailgate vdd vdd sg13_hv_pmos w=28.9u l=10u ng=17 $ 17:4 sets rx2 and rx3 near 127k
xm4c xtail xcascode xfeed vdd sg13_hv_pmos w=28.9u l=2u ng=17
xm2p xcopy pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ park switch
xm3p xcascode pdb vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 $ park switch
xm3q xsource pdb vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 $ park switch
xm4p xfeed pdb vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 $ park switch

* x stage pair and loads
* x returns to vcm in every instance, so the x follower is reduced to a pmos pair with
* 1/rx = i_tail/(2 n ut). the pair compresses where a class-ab stage would expand.
xm5 xleft y1 xtail xtail sg13_hv_pmos w=77.87u l=1u ng=8 $ wide for weak inversion at 0.3 ua, own well
xm6 xright y2 xtail xtail sg13_hv_pmos w=77.87u l=1u ng=8 $ wide for weak inversion at 0.3 ua, own well
xm7 xleft xleft vss vss sg13_hv_nmos w=3.96u l=2u ng=1 $ small area keeps the mirror pole high
xm8 xright xright vss vss sg13_hv_nmos w=3.96u l=2u ng=1 $ small area keeps the mirror pole high
xm9 xup_c xright vss vss sg13_hv_nmos w=3.96u l=2u ng=1 $ 1:1 copy of right half
xm10 xup xup vdd vdd sg13_hv_pmos w=8.07u l=2u ng=1 $ small area keeps the mirror pole high

* conveyed currents
xm11 x xup vdd vdd sg13_hv_pmos w=8.07u l=2u ng=1 $ 1:1 with xm10
xm12 x_c xleft vss vss sg13_hv_nmos w=3.96u l=2u ng=1 $ 1:1 with xm7
xm13 z xup vdd vdd sg13_hv_pmos w=8.07u l=2u ng=1 $ 1:1 with xm10
xm14 z_c xleft vss vss sg13_hv_nmos w=3.96u l=2u ng=1 $ 1:1 with xm7
xm15 zc xup vdd vdd sg13_hv_pmos w=8.07u l=2u ng=1 $ 1:1 with xm10
xm16 zc_c xleft vss vss sg13_hv_nmos w=3.96u l=2u ng=1 $ 1:1 with xm7

* x stage cascodes
* hv nmos at l = 2u changes its current by 6 to 9 %/V, so every nmos copy sits under a cascode biased at
* two stacked v_gs, which holds its drain at the diode's own v_gs.
xm50 xcas xtailgate vdd vdd sg13_hv_pmos w=3u l=4u ng=1 $ one tail unit feeds the cascode bias
xm51 xcas xcas xstack vss sg13_hv_nmos w=0.45u l=2u ng=1 $ upper diode, same density as the x loads
xm52 xstack xstack vss vss sg13_hv_nmos w=0.45u l=2u ng=1 $ lower diode, same density as the x loads
xm53 xup xcas xup_c vss sg13_hv_nmos w=4u l=1u ng=1 $ cascode of xm9
xm54 x xcas x_c vss sg13_hv_nmos w=4u l=1u ng=1 $ cascode of xm12
xm55 z xcas z_c vss sg13_hv_nmos w=4u l=1u ng=1 $ cascode of xm14
xm56 zc xcas zc_c vss sg13_hv_nmos w=4u l=1u ng=1 $ cascode of xm16

* o stage bias
xm17c ib2 ib2 osink vss sg13_hv_nmos w=2u l=2u ng=1 $ cascode diode
xm17 osink osink osink_a vss sg13_hv_nmos w=1.8u l=10u ng=1 $ three in series, overdrive 0.2 v at 100 na
xm17_2 osink_a osink osink_b vss sg13_hv_nmos w=1.8u l=10u ng=1
xm17_3 osink_b osink vss vss sg13_hv_nmos w=1.8u l=10u ng=1
xm18 ocopy osink ocopy_a vss sg13_hv_nmos w=1.8u l=10u ng=1 $ 1:1 copy of ib2
xm18_2 ocopy_a osink ocopy_b vss sg13_hv_nmos w=1.8u l=10u ng=1
xm18_3 ocopy_b osink vss vss sg13_hv_nmos w=1.8u l=10u ng=1
xm18c otailgate ib2 ocopy vss sg13_hv_nmos w=2u l=2u ng=1
xm18b ocascode osink vss vss sg13_hv_nmos w=0.3u l=10u ng=1 $ about 0.5 ib2 for the cascode bias
xm19b ocascode_a ocascode vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1 $ three in series, 0.4 v above the cascodes
xm19b_2 ocascode_b ocascode ocascode_a vdd sg13_hv_pmos w=0.3u l=10u ng=1
xm19b_3 ocascode ocascode ocascode_b vdd sg13_hv_pmos w=0.3u l=10u ng=1
xm19 osource_a otailgate vdd vdd sg13_hv_pmos w=2.45u l=10u ng=7 $ two in series, unit 0.35u/20u, 7 units
xm19_2 osource otailgate osource_a vdd sg13_hv_pmos w=2.45u l=10u ng=7
xm19c otailgate ocascode osource vdd sg13_hv_pmos w=2.45u l=2u ng=7
xm20 ofeed_a otailgate vdd vdd sg13_hv_pmos w=3.15u l=10u ng=9 $ 9:7 raises gm1 to cover the loop excess phase
xm20_2 ofeed otailgate ofeed_a vdd sg13_hv_pmos w=3.15u l=10u ng=9
xm20c otail ocascode ofeed vdd sg13_hv_pmos w=3.15u l=2u ng=9
xm18p ocopy pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ park switch
xm19p ocascode pdb vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 $ park switch
xm19q osource pdb vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 $ park switch
xm20p ofeed pdb vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 $ park switch

* o stage pair and loads
xm21 oleft z otail otail sg13_hv_pmos w=77.87u l=1u ng=8 $ same as the x pair, so n cancels in a0 and q
xm22 oright vcm otail otail sg13_hv_pmos w=77.87u l=1u ng=8 $ same as the x pair, so n cancels in a0 and q
xm23 oleft oleft vss vss sg13_hv_nmos w=1.95u l=3u ng=1 $ unit of the o+ mirror
xm24 oright oright vss vss sg13_hv_nmos w=1.95u l=3u ng=1 $ unit of the o- mirror
xm25 oup_c oright vss vss sg13_hv_nmos w=1.95u l=3u ng=1 $ 1:1 copy of right half
xm26 oup oup vdd vdd sg13_hv_pmos w=4.07u l=3u ng=1 $ unit of the o+ mirror
xm27 odown_c oleft vss vss sg13_hv_nmos w=1.95u l=3u ng=1 $ 1:1 copy of left half
xm28 odown odown vdd vdd sg13_hv_pmos w=4.07u l=3u ng=1 $ unit of the o- mirror

* o+ scaled by 26
* every instance carries this mirror and burns its 1.9 ua. a separate scaled pair for d1
* alone would cost as much and add an offset of its own.
xm29 op oup vdd vdd sg13_hv_pmos w=105.82u l=3u ng=26 $ 26 units of the raised gm1 give 43 us to iop
xm30 op_c oleft vss vss sg13_hv_nmos w=50.70u l=3u ng=26 $ 26 units of the raised gm1 give 43 us to iop

* o- and its copy
xm31 on odown vdd vdd sg13_hv_pmos w=4.07u l=3u ng=1 $ 1:1 with xm28
xm32 on_c oright vss vss sg13_hv_nmos w=1.95u l=3u ng=1 $ 1:1 with xm24
xm33 onc odown vdd vdd sg13_hv_pmos w=4.07u l=3u ng=1 $ 1:1 with xm28
xm34 onc_c oright vss vss sg13_hv_nmos w=1.95u l=3u ng=1 $ 1:1 with xm24

* o stage cascodes
xm57 ocas otailgate vdd vdd sg13_hv_pmos w=3u l=4u ng=1 $ one tail unit feeds the cascode bias
xm58 ocas ocas ostack vss sg13_hv_nmos w=0.42u l=3u ng=1 $ upper diode, same density as the o loads
xm59 ostack ostack vss vss sg13_hv_nmos w=0.42u l=3u ng=1 $ lower diode, same density as the o loads
xm60 oup ocas oup_c vss sg13_hv_nmos w=2u l=1u ng=1 $ cascode of xm25
xm61 odown ocas odown_c vss sg13_hv_nmos w=2u l=1u ng=1 $ cascode of xm27
xm62 op ocas op_c vss sg13_hv_nmos w=52u l=1u ng=26 $ cascode of xm30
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

* pmos stack nodes
* every inner node of a pmos series stack is held at vdd in power-down. left floating, the nodes sit near vss and
* snap to vdd as the stack starts, which stopped receiver transients with 'timestep too small' after release.
xm67 xcascode_a pdb vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 $ park switch
xm68 xcascode_b pdb vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 $ park switch
xm69 ocascode_a pdb vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 $ park switch
xm70 ocascode_b pdb vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 $ park switch
xm71 osource_a pdb vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 $ park switch
xm72 ofeed_a pdb vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 $ park switch

.ends
