.subckt bias trim0 trim1 trim2 trim3 vdd vss pd pdb ib1_1 ib1_2 ib1_3 ib2_1 ib2_2 ib2_3 ibr ibs ith vcm bgood

* beta multiplier
* the pair is the conveyors' own hv pmos at l = 1u and at their x-pair density, each device in its own well,
* so n cancels in gm r. both halves are stacked diode cascodes, which hold every drain against vdd.
xcore_unit vg vg vdd vdd sg13_hv_pmos w=80u l=1u ng=8 $ 4.4 na/um, the x-pair density at code 8
xcore_unit_cascode vgc vgc vg vg sg13_hv_pmos w=80u l=1u ng=8 $ same density, own well
xcore_multiple core_drain vg core_source core_source sg13_hv_pmos w=640u l=1u ng=64 $ k = 8
xcore_cascode vcn vgc core_drain core_drain sg13_hv_pmos w=80u l=1u ng=8 $ holds core_drain one v_sg below vdd
xcore_resistor vdd core_source vss rppd w=0.5u l=467u b=0 $ 0.25 mohm, n ut ln 8 gives 0.35 ua at 27 c
xcore_stack vcn vcn vn vss sg13_hv_nmos w=12u l=2u ng=4 $ cascode diode
xcore_sink1 vn vn sink1 vss sg13_hv_nmos w=6.9u l=10u ng=23 $ 23 trim units in series of three, 15 na each
xcore_sink2 sink1 vn sink2 vss sg13_hv_nmos w=6.9u l=10u ng=23
xcore_sink3 sink2 vn vss vss sg13_hv_nmos w=6.9u l=10u ng=23
xcore_mirror_cascode vgc vcn mirror vss sg13_hv_nmos w=12u l=2u ng=4
xcore_mirror1 mirror vn mirror1 vss sg13_hv_nmos w=6.9u l=10u ng=23 $ 1:1 with the sink
xcore_mirror2 mirror1 vn mirror2 vss sg13_hv_nmos w=6.9u l=10u ng=23
xcore_mirror3 mirror2 vn vss vss sg13_hv_nmos w=6.9u l=10u ng=23
xwire_vg vg vss cparasitic c=50f
xwire_vn vn vss cparasitic c=50f

* start-up
* a copy of the core current holds sense low against a leaker biased from the vcm divider. whenever the core
* is off, sense rises and the injector pulls the pmos gates down, at dc as well as after a supply dip. the
* injector is degenerated, so its current is limited to about 4 ua and fades as sense falls with the core current.
xstart_sense sense vn vss vss sg13_hv_nmos w=2u l=10u ng=1 $ about 0.2 ua, twice the largest leak
xstart_enable leak0 pd vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1
xstart_leak1 leak1 high leak0 vdd sg13_hv_pmos w=0.3u l=10u ng=1 $ six in series, 20 to 90 na over corners
xstart_leak2 leak2 high leak1 vdd sg13_hv_pmos w=0.3u l=10u ng=1
xstart_leak3 leak3 high leak2 vdd sg13_hv_pmos w=0.3u l=10u ng=1
xstart_leak4 leak4 high leak3 vdd sg13_hv_pmos w=0.3u l=10u ng=1
xstart_leak5 leak5 high leak4 vdd sg13_hv_pmos w=0.3u l=10u ng=1
xstart_leak6 sense high leak5 vdd sg13_hv_pmos w=0.3u l=10u ng=1
xstart_switch vgc pdb inject vss sg13_hv_nmos w=0.5u l=0.5u ng=1 $ opens the injector in power-down, where sense is at vdd
xstart_inject inject sense inject_source vss sg13_hv_nmos w=0.5u l=2u ng=1
xstart_limit inject_source vss vss rppd w=0.5u l=960u b=0 $ 0.5 mohm
xwire_sense sense vss cparasitic c=20f

* pmos cascode bias
xpc_copy vpc vn vss vss sg13_hv_nmos w=0.45u l=10u ng=1 $ about 60 na
xpc_enable pc0 pd vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1
xpc_diode1 pc1 vpc pc0 vdd sg13_hv_pmos w=0.3u l=10u ng=1 $ three in series, v_sg 0.5 v above the cascodes
xpc_diode2 pc2 vpc pc1 vdd sg13_hv_pmos w=0.3u l=10u ng=1
xpc_diode3 vpc vpc pc2 vdd sg13_hv_pmos w=0.3u l=10u ng=1

* untrimmed ptat rail
xrail_copy_cascode vcp vcn rail vss sg13_hv_nmos w=4u l=2u ng=1
xrail_copy1 rail vn rail1 vss sg13_hv_nmos w=2.1u l=10u ng=7 $ seven trim units, 107 na
xrail_copy2 rail1 vn rail2 vss sg13_hv_nmos w=2.1u l=10u ng=7
xrail_copy3 rail2 vn vss vss sg13_hv_nmos w=2.1u l=10u ng=7
xrail_diode1 rail_top vcp vdd vdd sg13_hv_pmos w=2.21u l=10u ng=1 $ 107 na, width scaled with the rail so vcp holds
xrail_diode2 rail_source vcp rail_top vdd sg13_hv_pmos w=2.21u l=10u ng=1
xrail_cascode vcp vpc rail_source vdd sg13_hv_pmos w=1.1u l=2u ng=1

* ptat trim mirror, (16 + code)/23 of the core current
xtrim_fixed1 trim_sum vn fixed1 vss sg13_hv_nmos w=4.8u l=10u ng=16
xtrim_fixed2 fixed1 vn fixed2 vss sg13_hv_nmos w=4.8u l=10u ng=16
xtrim_fixed3 fixed2 vn vss vss sg13_hv_nmos w=4.8u l=10u ng=16
xtrim_bit0a bit0 vn bit0a vss sg13_hv_nmos w=0.3u l=10u ng=1
xtrim_bit0b bit0a vn bit0b vss sg13_hv_nmos w=0.3u l=10u ng=1
xtrim_bit0c bit0b vn vss vss sg13_hv_nmos w=0.3u l=10u ng=1
xtrim_bit1a bit1 vn bit1a vss sg13_hv_nmos w=0.6u l=10u ng=2
xtrim_bit1b bit1a vn bit1b vss sg13_hv_nmos w=0.6u l=10u ng=2
xtrim_bit1c bit1b vn vss vss sg13_hv_nmos w=0.6u l=10u ng=2
xtrim_bit2a bit2 vn bit2a vss sg13_hv_nmos w=1.2u l=10u ng=4
xtrim_bit2b bit2a vn bit2b vss sg13_hv_nmos w=1.2u l=10u ng=4
xtrim_bit2c bit2b vn vss vss sg13_hv_nmos w=1.2u l=10u ng=4
xtrim_bit3a bit3 vn bit3a vss sg13_hv_nmos w=2.4u l=10u ng=8
xtrim_bit3b bit3a vn bit3b vss sg13_hv_nmos w=2.4u l=10u ng=8
xtrim_bit3c bit3b vn vss vss sg13_hv_nmos w=2.4u l=10u ng=8
xtrim_switch0 bit0 trim0 trim_sum vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xtrim_switch1 bit1 trim1 trim_sum vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xtrim_switch2 bit2 trim2 trim_sum vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xtrim_switch3 bit3 trim3 trim_sum vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xtrim_cascode vtp vcn trim_sum vss sg13_hv_nmos w=12u l=2u ng=4

* ptat outputs, 0.35 ua in the diode at code 7
xptat_diode1 ptat_top vtp vdd vdd sg13_hv_pmos w=7.2u l=10u ng=3
xptat_diode2 ptat_source vtp ptat_top vdd sg13_hv_pmos w=7.2u l=10u ng=3
xptat_cascode vtp vpc ptat_source vdd sg13_hv_pmos w=3.6u l=2u ng=1
xwire_vtp vtp vss cparasitic c=100f
xout_ib1_1a o11a vtp vdd vdd sg13_hv_pmos w=0.84u l=10u ng=1 $ 23 na, a0 of 0.8 with ib2_1
xout_ib1_1b o11b vtp o11a vdd sg13_hv_pmos w=0.84u l=10u ng=1 $ four in series, because 0.4 um wide units read 20 % high
xout_ib1_1d o11d vtp o11b vdd sg13_hv_pmos w=0.84u l=10u ng=1
xout_ib1_1e o11e vtp o11d vdd sg13_hv_pmos w=0.84u l=10u ng=1
xout_ib1_1c ib1_1 vpc o11e vdd sg13_hv_pmos w=0.45u l=2u ng=1
xout_ib1_2a o12a vtp vdd vdd sg13_hv_pmos w=3.12u l=10u ng=1 $ 150 na
xout_ib1_2b o12b vtp o12a vdd sg13_hv_pmos w=3.12u l=10u ng=1
xout_ib1_2c ib1_2 vpc o12b vdd sg13_hv_pmos w=1.56u l=2u ng=1
xout_ib1_3a o13a vtp vdd vdd sg13_hv_pmos w=3.12u l=10u ng=1 $ 150 na
xout_ib1_3b o13b vtp o13a vdd sg13_hv_pmos w=3.12u l=10u ng=1
xout_ib1_3c ib1_3 vpc o13b vdd sg13_hv_pmos w=1.56u l=2u ng=1
xout_ib2_1a o21a vtp vdd vdd sg13_hv_pmos w=2.4u l=10u ng=1 $ 120 na
xout_ib2_1b o21b vtp o21a vdd sg13_hv_pmos w=2.4u l=10u ng=1
xout_ib2_1c ib2_1 vpc o21b vdd sg13_hv_pmos w=1.2u l=2u ng=1
xout_ib2_2a o22a vtp vdd vdd sg13_hv_pmos w=2.4u l=10u ng=1 $ 120 na
xout_ib2_2b o22b vtp o22a vdd sg13_hv_pmos w=2.4u l=10u ng=1
xout_ib2_2c ib2_2 vpc o22b vdd sg13_hv_pmos w=1.2u l=2u ng=1
xout_ib2_3a o23a vtp vdd vdd sg13_hv_pmos w=2.4u l=10u ng=1 $ 120 na
xout_ib2_3b o23b vtp o23a vdd sg13_hv_pmos w=2.4u l=10u ng=1
xout_ib2_3c ib2_3 vpc o23b vdd sg13_hv_pmos w=1.2u l=2u ng=1
xout_ibr_a ora vtp vdd vdd sg13_hv_pmos w=1.98u l=10u ng=1 $ 100 na
xout_ibr_b orb vtp ora vdd sg13_hv_pmos w=1.98u l=10u ng=1
xout_ibr_c ibr vpc orb vdd sg13_hv_pmos w=1u l=2u ng=1
xout_ibs_a osa vtp vdd vdd sg13_hv_pmos w=1.98u l=10u ng=1 $ 100 na
xout_ibs_b osb vtp osa vdd sg13_hv_pmos w=1.98u l=10u ng=1
xout_ibs_c ibs vpc osb vdd sg13_hv_pmos w=1u l=2u ng=1

* ctat current, v_gs over rppd
xstack_bias top vcp vdd vdd sg13_hv_pmos w=0.6u l=10u ng=1 $ 50 na through the diode stack
xstack_upper top top middle vss sg13_hv_nmos w=10u l=2u ng=1 $ same density as the follower
xstack_lower middle middle vss vss sg13_hv_nmos w=10u l=2u ng=1 $ its v_gs is copied onto the resistor
xfollower ctat_drain top follow vss sg13_hv_nmos w=70u l=2u ng=7 $ about six times the stack current
xctat_resistor follow vss vss rppd w=0.5u l=3100u b=0 $ 1.6 mohm
xctat_cascode ctat_drain vpc ctat_source vdd sg13_hv_pmos w=3.6u l=2u ng=1
xctat_diode1 ctat_top ctat_drain vdd vdd sg13_hv_pmos w=7.6u l=10u ng=1
xctat_diode2 ctat_source ctat_drain ctat_top vdd sg13_hv_pmos w=7.6u l=10u ng=1
xctat_copy1 cc1 ctat_drain vdd vdd sg13_hv_pmos w=1.14u l=10u ng=1 $ 0.15 of the v_gs/r current
xctat_copy2 cc2 ctat_drain cc1 vdd sg13_hv_pmos w=1.14u l=10u ng=1
xctat_copy_cascode fcn vpc cc2 vdd sg13_hv_pmos w=0.57u l=2u ng=1

* ptat share of the threshold current
xflat_ptat1 fp1 vcp vdd vdd sg13_hv_pmos w=3.4u l=10u ng=1 $ the trimmed part rises with temperature
xflat_ptat2 fp2 vcp fp1 vdd sg13_hv_pmos w=3.4u l=10u ng=1
xflat_ptat_cascode fcn vpc fp2 vdd sg13_hv_pmos w=1.7u l=2u ng=1

* threshold trim mirror, identical to the ptat one
xflat_stack fcn fcn fn vss sg13_hv_nmos w=12u l=2u ng=4
xflat_sink1 fn fn fsink1 vss sg13_hv_nmos w=6.9u l=10u ng=23
xflat_sink2 fsink1 fn fsink2 vss sg13_hv_nmos w=6.9u l=10u ng=23
xflat_sink3 fsink2 fn vss vss sg13_hv_nmos w=6.9u l=10u ng=23
xflat_fixed1 flat_sum fn ffixed1 vss sg13_hv_nmos w=4.8u l=10u ng=16
xflat_fixed2 ffixed1 fn ffixed2 vss sg13_hv_nmos w=4.8u l=10u ng=16
xflat_fixed3 ffixed2 fn vss vss sg13_hv_nmos w=4.8u l=10u ng=16
xflat_bit0a fbit0 fn fbit0a vss sg13_hv_nmos w=0.3u l=10u ng=1
xflat_bit0b fbit0a fn fbit0b vss sg13_hv_nmos w=0.3u l=10u ng=1
xflat_bit0c fbit0b fn vss vss sg13_hv_nmos w=0.3u l=10u ng=1
xflat_bit1a fbit1 fn fbit1a vss sg13_hv_nmos w=0.6u l=10u ng=2
xflat_bit1b fbit1a fn fbit1b vss sg13_hv_nmos w=0.6u l=10u ng=2
xflat_bit1c fbit1b fn vss vss sg13_hv_nmos w=0.6u l=10u ng=2
xflat_bit2a fbit2 fn fbit2a vss sg13_hv_nmos w=1.2u l=10u ng=4
xflat_bit2b fbit2a fn fbit2b vss sg13_hv_nmos w=1.2u l=10u ng=4
xflat_bit2c fbit2b fn vss vss sg13_hv_nmos w=1.2u l=10u ng=4
xflat_bit3a fbit3 fn fbit3a vss sg13_hv_nmos w=2.4u l=10u ng=8
xflat_bit3b fbit3a fn fbit3b vss sg13_hv_nmos w=2.4u l=10u ng=8
xflat_bit3c fbit3b fn vss vss sg13_hv_nmos w=2.4u l=10u ng=8
xflat_switch0 fbit0 trim0 flat_sum vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xflat_switch1 fbit1 trim1 flat_sum vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xflat_switch2 fbit2 trim2 flat_sum vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xflat_switch3 fbit3 trim3 flat_sum vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xflat_cascode vfp fcn flat_sum vss sg13_hv_nmos w=12u l=2u ng=4

* threshold current output
xflat_diode1 flat_top vfp vdd vdd sg13_hv_pmos w=7.2u l=10u ng=3
xflat_diode2 flat_source vfp flat_top vdd sg13_hv_pmos w=7.2u l=10u ng=3
xflat_diode_cascode vfp vpc flat_source vdd sg13_hv_pmos w=3.6u l=2u ng=1
xwire_vfp vfp vss cparasitic c=100f
xout_ith_a ota vfp vdd vdd sg13_hv_pmos w=1.95u l=10u ng=1 $ trimmed part of ith
xout_ith_b otb vfp ota vdd sg13_hv_pmos w=1.95u l=10u ng=1
xout_ith_c ith vpc otb vdd sg13_hv_pmos w=1u l=2u ng=1

* vcm divider, twenty equal units
xdivider_switch top_tap pd vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
xdivider_top top_tap high vss rppd w=0.5u l=5715u b=0 $ nine units of 0.33 mohm, 0.5 ua at 3.3 v
xdivider_high high middle_tap vss rppd w=0.5u l=635u b=0
xdivider_low middle_tap low vss rppd w=0.5u l=635u b=0
xdivider_bottom low bottom_tap vss rppd w=0.5u l=5715u b=0
xdivider_return bottom_tap pdb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 $ matches the top switch resistance
xdivider_park middle_tap pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1

* vcm buffer
xbuffer_bias buffer_bias vcp vdd vdd sg13_hv_pmos w=1.2u l=10u ng=1 $ 0.1 ua reference
xbuffer middle_tap vcm vcm buffer_bias vdd vss pd pdb vcmbuf

* vcm window
xlow_tail low_tail vcp vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1 $ 25 na
xlow_ref low_fold low low_tail vdd sg13_hv_pmos w=4u l=2u ng=1
xlow_in low_out vcm low_tail vdd sg13_hv_pmos w=4u l=2u ng=1
xlow_diode low_fold low_fold vss vss sg13_hv_nmos w=2u l=2u ng=1
xlow_load low_out low_fold vss vss sg13_hv_nmos w=2u l=2u ng=1
xlow_gain above_low low_out vss vss sg13_hv_nmos w=1u l=2u ng=1
xlow_pullup above_low vcp vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1 $ no pull-up before the bias is up
xhigh_tail high_tail vcp vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1 $ 25 na
xhigh_ref high_fold vcm high_tail vdd sg13_hv_pmos w=4u l=2u ng=1
xhigh_in high_out high high_tail vdd sg13_hv_pmos w=4u l=2u ng=1
xhigh_diode high_fold high_fold vss vss sg13_hv_nmos w=2u l=2u ng=1
xhigh_load high_out high_fold vss vss sg13_hv_nmos w=2u l=2u ng=1
xhigh_gain below_high high_out vss vss sg13_hv_nmos w=1u l=2u ng=1
xhigh_pullup below_high vcp vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1 $ no pull-up before the bias is up

* core running
xrun_p running sense vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xrun_n running sense vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1

* bgood, a static and of the three, delayed on its rising edge and gated again by good
xnand_p1 window above_low vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xnand_p2 window below_high vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xnand_p3 window running vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xnand_n1 window above_low series1 vss sg13_hv_nmos w=1u l=0.5u ng=1
xnand_n2 series1 below_high series2 vss sg13_hv_nmos w=1u l=0.5u ng=1
xnand_n3 series2 running vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xgood_p good window vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xgood_n good window vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1

* bgood delay
* once good rises, a copy of the rail current ramps the capacitor from vss, and bgood follows when the ramp
* passes the low tap. window resets the ramp at once when a condition is lost.
xdelay_source ramp vcp vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1 $ 25 na
xdelay_reset ramp window vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
xdelay_cap ramp vss cap_cmim w=5u l=5u $ 38 ff, about 2 us to the low tap at 3.3 v
xdelay_tail delay_tail vcp vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1 $ 25 na
xdelay_ref delay_fold low delay_tail vdd sg13_hv_pmos w=2u l=1u ng=1 $ small gates, the tail slews them in well under a microsecond
xdelay_in delay_out ramp delay_tail vdd sg13_hv_pmos w=2u l=1u ng=1
xdelay_diode delay_fold delay_fold vss vss sg13_hv_nmos w=2u l=2u ng=1
xdelay_load delay_out delay_fold vss vss sg13_hv_nmos w=2u l=2u ng=1
xdelay_gain delayed delay_out vss vss sg13_hv_nmos w=1u l=2u ng=1
xdelay_pullup delayed vcp vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1
xshape_p1 shaped delayed vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xshape_p2 shaped good vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xshape_n1 shaped delayed shape_series vss sg13_hv_nmos w=1u l=0.5u ng=1
xshape_n2 shape_series good vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xbgood_p bgood shaped vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
xbgood_n bgood shaped vss vss sg13_hv_nmos w=1u l=0.5u ng=1

* power-down
xpark_vg vg pdb vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xpark_vgc vgc pdb vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xpark_core_drain core_drain pdb vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xpark_vcn vcn pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xpark_vn vn pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xpark_mirror mirror pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xpark_sense sense pdb vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 $ start-up armed, injector switched off
xpark_vpc vpc pdb vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 $ cascodes off, the nodes under them are held at vdd
xpark_vcp vcp pdb vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xpark_rail rail pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xpark_trim_sum trim_sum pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xpark_vtp vtp pdb vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xpark_top top pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xpark_middle middle pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xpark_ctat ctat_drain pdb vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xpark_fcn fcn pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xpark_fn fn pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xpark_flat_sum flat_sum pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xpark_vfp vfp pdb vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xpark_low_out low_out pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xpark_low_fold low_fold pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xpark_above_low above_low pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xpark_high_out high_out pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xpark_high_fold high_fold pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xpark_below_high below_high pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xpark_delay_tail delay_tail pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1 $ at vss, so the pair conducts no current into its parked drains
xpark_delay_fold delay_fold pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xpark_delay_out delay_out pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xpark_delayed delayed pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xpark_shape_series shape_series pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1

* injector hold
* while the core runs, inject is held on vgc by running as well as by pdb. at power-down pdb opens xstart_switch
* before sense has risen to turn the injector on, and inject then floated and stopped a transient at the pd edge.
* the switch takes the place of the leak0 park, so every later mismatch draw keeps its order.
xstart_hold vgc running inject vss sg13_hv_nmos w=0.5u l=0.5u ng=1

* pmos stack nodes
* every inner node of a pmos series stack is held at vdd in power-down. left floating, the nodes sit near vss and
* snap to vdd after release, which stops the receiver transients with 'timestep too small'. leak0 needs no park of
* its own, because high sits at vss in power-down and xstart_leak1 ties it to leak1.
xpark_stack_leak1 leak1 pdb vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1
xpark_stack_leak2 leak2 pdb vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1
xpark_stack_leak3 leak3 pdb vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1
xpark_stack_leak4 leak4 pdb vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1
xpark_stack_leak5 leak5 pdb vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1
xpark_stack_pc0 pc0 pdb vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1
xpark_stack_pc1 pc1 pdb vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1
xpark_stack_pc2 pc2 pdb vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1
xpark_stack_rail_top rail_top pdb vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1
xpark_stack_rail_source rail_source pdb vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1
xpark_stack_ptat_top ptat_top pdb vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1
xpark_stack_ptat_source ptat_source pdb vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1
xpark_stack_o11a o11a pdb vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1
xpark_stack_o11b o11b pdb vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1
xpark_stack_o11d o11d pdb vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1
xpark_stack_o11e o11e pdb vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1
xpark_stack_o12a o12a pdb vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1
xpark_stack_o12b o12b pdb vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1
xpark_stack_o13a o13a pdb vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1
xpark_stack_o13b o13b pdb vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1
xpark_stack_o21a o21a pdb vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1
xpark_stack_o21b o21b pdb vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1
xpark_stack_o22a o22a pdb vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1
xpark_stack_o22b o22b pdb vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1
xpark_stack_o23a o23a pdb vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1
xpark_stack_o23b o23b pdb vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1
xpark_stack_ora ora pdb vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1
xpark_stack_orb orb pdb vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1
xpark_stack_osa osa pdb vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1
xpark_stack_osb osb pdb vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1
xpark_stack_ctat_source ctat_source pdb vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1
xpark_stack_ctat_top ctat_top pdb vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1
xpark_stack_cc1 cc1 pdb vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1
xpark_stack_cc2 cc2 pdb vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1
xpark_stack_fp1 fp1 pdb vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1
xpark_stack_fp2 fp2 pdb vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1
xpark_stack_flat_top flat_top pdb vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1
xpark_stack_flat_source flat_source pdb vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1
xpark_stack_ota ota pdb vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1
xpark_stack_otb otb pdb vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1

* wire loads of the logic nodes
xwire_running running vss cparasitic c=5f
xwire_above_low above_low vss cparasitic c=5f
xwire_below_high below_high vss cparasitic c=5f
xwire_window window vss cparasitic c=5f
xwire_series1 series1 vss cparasitic c=5f
xwire_series2 series2 vss cparasitic c=5f
xwire_good good vss cparasitic c=5f
xwire_delayed delayed vss cparasitic c=5f
xwire_delay_out delay_out vss cparasitic c=5f
xwire_ramp ramp vss cparasitic c=5f
xwire_shaped shaped vss cparasitic c=5f
xwire_bgood bgood vss cparasitic c=5f
xwire_low_out low_out vss cparasitic c=5f
xwire_high_out high_out vss cparasitic c=5f

* untrimmed ctat part of ith
* the code rises at slow and falls at fast, so a fully trimmed ith spread the coil-referred threshold with the
* process. This part gives ith the same v_gs/r current at every code, and falls with temperature.
xith_ctat1 ith_ctat1 ctat_drain vdd vdd sg13_hv_pmos w=2.54u l=10u ng=1 $ a third of the v_gs/r current
xith_ctat2 ith_ctat2 ctat_drain ith_ctat1 vdd sg13_hv_pmos w=2.54u l=10u ng=1
xith_ctat_cascode ith vpc ith_ctat2 vdd sg13_hv_pmos w=1.27u l=2u ng=1
xpark_stack_ith_ctat1 ith_ctat1 pdb vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1
xpark_stack_ith_ctat2 ith_ctat2 pdb vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1

.ends bias
