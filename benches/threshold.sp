* hoist-wake threshold: coil-referred detection threshold and idle toggles, one mismatch sample
.include ../ip/dvcccta.spice
.include ../ip/filter_core.spice
.include ../ip/bias.spice
.include ../ip/vcmbuf.spice
.include ../ip/rectifier.spice
.include ../ip/slicer.spice
.include ../ip/levelshift.spice
.include ../ip/pdnet.spice
.include coil.spice
.include drive.inc

* receiver with an ammeter in the filter's rectifier drive
xpdnet pd_lv trim_lv0 trim_lv1 trim_lv2 trim_lv3 bgood vdd vddd 0 pd pdb trim0 trim1 trim2 trim3 run blank pdnet
xbias trim0 trim1 trim2 trim3 vdd 0 pd pdb ib1_1 ib1_2 ib1_3 ib2_1 ib2_2 ib2_3 ibr ibs ith vcm bgood bias
xfilter inp inn vcm bp vcm vcm iop_filter ib1_1 ib1_2 ib1_3 ib2_1 ib2_2 ib2_3 vdd 0 pd run filter_core
viop iop_filter iop 0
xrectifier iop env ibr vcm vdd 0 pd rectifier
xslicer env ith ibs blank data vdd vddd 0 pd slicer
xw1 vcm 0 cparasitic c=60f
xw2 iop 0 cparasitic c=25f
xw3 env 0 cparasitic c=15f
xw4 data 0 cparasitic c=10f

* idle coil
xcoil inp inn emf_top coil
vac emf_top inn dc 0 ac 1

* rectifier and slicer alone, driven by a ramped carrier current through the filter's output impedance
xbias_ramp trim0 trim1 trim2 trim3 vdd 0 pd pdb ramp_ib1_1 ramp_ib1_2 ramp_ib1_3 ramp_ib2_1 ramp_ib2_2 ramp_ib2_3 ramp_ibr ramp_ibs ramp_ith ramp_vcm ramp_bgood bias
xrectifier_ramp ramp_iop ramp_env ramp_ibr ramp_vcm vdd 0 pd rectifier
xslicer_ramp ramp_env ramp_ith ramp_ibs blank ramp_data vdd vddd 0 pd slicer
.param ramp_start=200u ramp_stop=800u ramp_low=40n ramp_high=320n
vramp ramp_amplitude 0 pwl(0 0 {ramp_start} {ramp_low} {ramp_stop} {ramp_high})
bnorton ramp_vcm ramp_iop i = v(ramp_amplitude) * sin(2 * pi * 125k * time)
rnorton ramp_iop ramp_vcm 5meg
cnorton ramp_iop ramp_vcm 0.2p
xw5 ramp_env 0 cparasitic c=15f
xw6 ramp_data 0 cparasitic c=10f
xw7 ramp_ith 0 cparasitic c=15f
xw8 ith 0 cparasitic c=15f

* dummy loads of the unused ramp bias outputs
xload1 ramp_ib1_1 ramp_ib1_1 0 0 sg13_hv_nmos w=2u l=4u
xload2 ramp_ib1_2 ramp_ib1_2 0 0 sg13_hv_nmos w=2u l=4u
xload3 ramp_ib1_3 ramp_ib1_3 0 0 sg13_hv_nmos w=2u l=4u
xload4 ramp_ib2_1 ramp_ib2_1 0 0 sg13_hv_nmos w=2u l=4u
xload5 ramp_ib2_2 ramp_ib2_2 0 0 sg13_hv_nmos w=2u l=4u
xload6 ramp_ib2_3 ramp_ib2_3 0 0 sg13_hv_nmos w=2u l=4u

* release at 10 us, input idle throughout
.param release=10u pd_high={(1-search)*vlogic}
vpd pd_source 0 pwl(0 {pd_high} {release} {pd_high} {release+100n} 0)

.control
set trim_bp = "bp"
.endc
.include trim_search.inc

.control
if trim_ok = 1
  save v(inp) v(inn) i(viop)
  ac lin 2001 40k 400k
  let gain = mag(i(viop) / (v(inp) - v(inn)))
  let gain_peak = vecmax(gain)
  let at_carrier = real(frequency) ge 125k
  let gain_carrier = vecmax(gain * at_carrier * (real(frequency) le 125.2k))
  let gain_carrier_us = gain_carrier * 1e6
  let gain_peak_us = gain_peak * 1e6
  echo gain_carrier_us = $&gain_carrier_us
  echo gain_peak_us = $&gain_peak_us
  reset
  save v(data) v(blank) v(ramp_data)
  tran 0.2u 800u 0 0.2u
  wrdata threshold.txt v(data) v(blank) v(ramp_data)
end
if trim_ok = 0
  echo coil_mv = 1000
  echo idle_toggles = 99
end
.endc
.end
