.subckt bias trim0 trim1 trim2 trim3 vdd vss pd pdb ib1_1 ib1_2 ib1_3 ib2_1 ib2_2 ib2_3 ibr ibs ith vcm bgood

* beta multiplier
xcore_diode vgp vgp vdd vdd sg13_hv_pmos w=15u l=10u ng=10 $ 10 nA a finger, the unit of every pmos copy
xcore_mirror vgn vgp vdd vdd sg13_hv_pmos w=15u l=10u ng=10 $ 1:1 with the diode
xcore_single vgn vgn vss vss sg13_hv_nmos w=20u l=2u ng=2 $ weak inversion at 0.1 uA
xcore_multiple vgp vgn source vss sg13_hv_nmos w=160u l=2u ng=16 $ k = 8, n ut ln 8 near 72 mV
xcore_resistor source vss vss rppd w=0.5u l=1200u b=0 $ 0.62 Mohm gives 0.1 uA at 27 C
xwire_vgp vgp vss cparasitic c=50f

* start-up
xkick_hold vdd kick cap_cmim w=8u l=8u $ 96 fF pulls kick up with a supply ramp
xkick_preset kick pdb vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xkick_release kick vgn vss vss sg13_hv_nmos w=80u l=2u ng=8 $ four core copies, clears kick early to keep the overshoot small
xstart vgp kick enable vss sg13_hv_nmos w=0.5u l=10u ng=1 $ about 1 uA pulls vgp down
xstart_enable enable pdb vss vss sg13_hv_nmos w=1u l=0.5u ng=1

* trim inverters
xtrim_p0 trimb0 trim0 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xtrim_n0 trimb0 trim0 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
xtrim_p1 trimb1 trim1 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xtrim_n1 trimb1 trim1 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
xtrim_p2 trimb2 trim2 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xtrim_n2 trimb2 trim2 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
xtrim_p3 trimb3 trim3 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xtrim_n3 trimb3 trim3 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1

* ptat trim mirror
xptat_copy ptn vgp vdd vdd sg13_hv_pmos w=15u l=10u ng=10 $ 0.1 uA into 28 units
xptat_input ptn ptn vss vss sg13_hv_nmos w=14u l=10u ng=28 $ 28 units, long l for matching
xptat_fixed vtp ptn vss vss sg13_hv_nmos w=10u l=10u ng=20 $ 20 fixed units, (20 + code)/28 reaches 1.25 at code 15
xptat_bit0 vtp ptg0 vss vss sg13_hv_nmos w=0.5u l=10u ng=1
xptat_bit1 vtp ptg1 vss vss sg13_hv_nmos w=1u l=10u ng=2
xptat_bit2 vtp ptg2 vss vss sg13_hv_nmos w=2u l=10u ng=4
xptat_bit3 vtp ptg3 vss vss sg13_hv_nmos w=4u l=10u ng=8
xptat_pass0 ptn trim0 ptg0 vss sg13_hv_nmos w=0.5u l=0.5u ng=1
xptat_pass1 ptn trim1 ptg1 vss sg13_hv_nmos w=0.5u l=0.5u ng=1
xptat_pass2 ptn trim2 ptg2 vss sg13_hv_nmos w=0.5u l=0.5u ng=1
xptat_pass3 ptn trim3 ptg3 vss sg13_hv_nmos w=0.5u l=0.5u ng=1
xptat_off0 ptg0 trimb0 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
xptat_off1 ptg1 trimb1 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
xptat_off2 ptg2 trimb2 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
xptat_off3 ptg3 trimb3 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
xptat_diode vtp vtp vdd vdd sg13_hv_pmos w=15u l=10u ng=10 $ 0.1 uA at code 8
xwire_vtp vtp vss cparasitic c=100f

* ptat outputs
xout_ib1_1 ib1_1 vtp vdd vdd sg13_hv_pmos w=2.58u l=10u ng=2 $ 17.5 nA, a0 of 0.8
xout_ib1_2 ib1_2 vtp vdd vdd sg13_hv_pmos w=19.5u l=10u ng=13 $ 130 nA
xout_ib1_3 ib1_3 vtp vdd vdd sg13_hv_pmos w=19.5u l=10u ng=13 $ 130 nA
xout_ib2_1 ib2_1 vtp vdd vdd sg13_hv_pmos w=15u l=10u ng=10 $ 100 nA
xout_ib2_2 ib2_2 vtp vdd vdd sg13_hv_pmos w=15u l=10u ng=10 $ 100 nA
xout_ib2_3 ib2_3 vtp vdd vdd sg13_hv_pmos w=15u l=10u ng=10 $ 100 nA
xout_ibr ibr vtp vdd vdd sg13_hv_pmos w=15u l=10u ng=10 $ 100 nA
xout_ibs ibs vtp vdd vdd sg13_hv_pmos w=15u l=10u ng=10 $ 100 nA

* flat reference
xflat_ptat fn vgp vdd vdd sg13_hv_pmos w=10.5u l=10u ng=7 $ ptat share, balances the vgs slope
xstack_bias top vgp vdd vdd sg13_hv_pmos w=7.5u l=10u ng=5 $ 50 nA through the diode stack
xstack_upper top top middle vss sg13_hv_nmos w=10u l=2u ng=1 $ same density as the follower
xstack_lower middle middle vss vss sg13_hv_nmos w=10u l=2u ng=1 $ its vgs is copied onto the resistor
xfollower ctat top follow vss sg13_hv_nmos w=70u l=2u ng=7 $ 7 times the stack for 0.35 uA
xctat_resistor follow vss vss rppd w=0.5u l=3100u b=0 $ 1.6 Mohm, vgs/r near 0.32 uA
xctat_diode ctat ctat vdd vdd sg13_hv_pmos w=30u l=10u ng=20 $ 17 nA a finger
xctat_copy fn ctat vdd vdd sg13_hv_pmos w=7.5u l=10u ng=5 $ a quarter of the vgs/r current

* flat trim mirror
xflat_input fn fn vss vss sg13_hv_nmos w=14u l=10u ng=28 $ 28 units, long l for matching
xflat_fixed vfp fn vss vss sg13_hv_nmos w=10u l=10u ng=20 $ 20 fixed units, as the ptat mirror
xflat_bit0 vfp ftg0 vss vss sg13_hv_nmos w=0.5u l=10u ng=1
xflat_bit1 vfp ftg1 vss vss sg13_hv_nmos w=1u l=10u ng=2
xflat_bit2 vfp ftg2 vss vss sg13_hv_nmos w=2u l=10u ng=4
xflat_bit3 vfp ftg3 vss vss sg13_hv_nmos w=4u l=10u ng=8
xflat_pass0 fn trim0 ftg0 vss sg13_hv_nmos w=0.5u l=0.5u ng=1
xflat_pass1 fn trim1 ftg1 vss sg13_hv_nmos w=0.5u l=0.5u ng=1
xflat_pass2 fn trim2 ftg2 vss sg13_hv_nmos w=0.5u l=0.5u ng=1
xflat_pass3 fn trim3 ftg3 vss sg13_hv_nmos w=0.5u l=0.5u ng=1
xflat_off0 ftg0 trimb0 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
xflat_off1 ftg1 trimb1 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
xflat_off2 ftg2 trimb2 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
xflat_off3 ftg3 trimb3 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
xflat_diode vfp vfp vdd vdd sg13_hv_pmos w=22.5u l=10u ng=15 $ 0.15 uA at code 8
xout_ith ith vfp vdd vdd sg13_hv_pmos w=22.5u l=10u ng=15 $ 150 nA

* vcm divider, twenty equal units
xdivider_switch top_tap pd vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
xdivider_top top_tap high vss rppd w=0.5u l=5715u b=0 $ nine units of 0.33 Mohm, 0.5 uA at 3.3 V
xdivider_high high middle_tap vss rppd w=0.5u l=635u b=0
xdivider_low middle_tap low vss rppd w=0.5u l=635u b=0
xdivider_bottom low bottom_tap vss rppd w=0.5u l=5715u b=0
xdivider_return bottom_tap pdb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 $ matches the top switch resistance
xdivider_park middle_tap pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1

* vcm buffer
xbuffer_bias buffer_bias vgp vdd vdd sg13_hv_pmos w=15u l=10u ng=10 $ 0.1 uA reference
xbuffer middle_tap vcm vcm buffer_bias vdd vss pd pdb vcmbuf

* bgood window
xlow_tail low_tail vgp vdd vdd sg13_hv_pmos w=3u l=10u ng=2 $ 20 nA
xlow_ref low_fold low low_tail vdd sg13_hv_pmos w=4u l=2u ng=1
xlow_in low_out vcm low_tail vdd sg13_hv_pmos w=4u l=2u ng=1
xlow_diode low_fold low_fold vss vss sg13_hv_nmos w=2u l=2u ng=1
xlow_load low_out low_fold vss vss sg13_hv_nmos w=2u l=2u ng=1
xlow_gain above_low low_out vss vss sg13_hv_nmos w=1u l=2u ng=1
xlow_pullup above_low vtp vdd vdd sg13_hv_pmos w=1.5u l=10u ng=1 $ 10 nA, no pull-up before the bias is up
xhigh_tail high_tail vgp vdd vdd sg13_hv_pmos w=3u l=10u ng=2 $ 20 nA
xhigh_ref high_fold vcm high_tail vdd sg13_hv_pmos w=4u l=2u ng=1
xhigh_in high_out high high_tail vdd sg13_hv_pmos w=4u l=2u ng=1
xhigh_diode high_fold high_fold vss vss sg13_hv_nmos w=2u l=2u ng=1
xhigh_load high_out high_fold vss vss sg13_hv_nmos w=2u l=2u ng=1
xhigh_gain below_high high_out vss vss sg13_hv_nmos w=1u l=2u ng=1
xhigh_pullup below_high vtp vdd vdd sg13_hv_pmos w=1.5u l=10u ng=1 $ 10 nA, no pull-up before the bias is up

* bgood logic
xrun_p running kick vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xrun_n running kick vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
xnand_p1 window above_low vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xnand_p2 window below_high vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xnand_p3 window running vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xnand_n1 window above_low series1 vss sg13_hv_nmos w=1u l=0.5u ng=1
xnand_n2 series1 below_high series2 vss sg13_hv_nmos w=1u l=0.5u ng=1
xnand_n3 series2 running vss vss sg13_hv_nmos w=1u l=0.5u ng=1

* release delay and latch
xdelay_charge delayed vfp vdd vdd sg13_hv_pmos w=1.5u l=10u ng=1 $ 10 nA flat into 0.15 pf
xdelay_clear delayed window clear vss sg13_hv_nmos w=1u l=0.5u ng=1
xclear_enable clear shaped vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xdelay_cap delayed vss cap_cmim w=10u l=10u $ 0.15 pf, outlasts the start-up overshoot
xdelay_hold delayed shaped vdd vdd sg13_hv_pmos w=0.5u l=4u ng=1 $ weak, loses to the reset switches
xdelay_reset delayed kick vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xshape_p shaped delayed vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xshape_n shaped delayed vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
xgood_p bgood shaped vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
xgood_n bgood shaped vss vss sg13_hv_nmos w=1u l=0.5u ng=1

* power-down
xpark_vgp vgp pdb vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xpark_vgn vgn pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xpark_ptn ptn pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xpark_vtp vtp pdb vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xpark_top top pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xpark_middle middle pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xpark_ctat ctat pdb vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xpark_fn fn pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xpark_vfp vfp pdb vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xpark_low_out low_out pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xpark_low_fold low_fold pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xpark_above_low above_low pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xpark_high_out high_out pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xpark_high_fold high_fold pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xpark_below_high below_high pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xpark_delayed delayed pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1

.ends bias
