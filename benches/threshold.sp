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
.param release_run=10u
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

* coil, idle until 250 us, then a carrier for the gain to iop at 125 kHz
xcoil inp inn emf_top coil
vac emf_top emf_ac dc 0 ac 1
vmod modulation 0 pwl(0 0 250u 0 251u 1)
bemf emf_ac inn v = {gain_emf} * sin(2 * pi * 125k * time) * v(modulation) + {tone} * (sin(2 * pi * 112.5k * time) + sin(2 * pi * 137.5k * time))
.param gain_emf={(1-search)*0.3m}

* rectifier and slicer alone, driven by a ramped carrier current through the filter's output impedance
xbias_ramp trim0 trim1 trim2 trim3 vdd 0 pd pdb ramp_ib1_1 ramp_ib1_2 ramp_ib1_3 ramp_ib2_1 ramp_ib2_2 ramp_ib2_3 ramp_ibr ramp_ibs ramp_ith ramp_vcm ramp_bgood bias
xrectifier_ramp ramp_iop ramp_env ramp_ibr ramp_vcm vdd 0 pd rectifier
xslicer_ramp ramp_env ramp_ith ramp_ibs blank ramp_data vdd vddd 0 pd slicer
.param ramp_start=100u ramp_stop=530u ramp_low=80n ramp_high=260n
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

.control
set trim_bp = "bp"
set trim_vcm = "vcm"
.endc
.include trim_search.inc

.control
if trim_ok = 1
  save v(data) v(blank) v(ramp_data) v(inp) v(inn) i(viop)
  tran 0.4u 530u 0 0.4u
  wrdata threshold.txt v(data) v(blank) v(ramp_data)
  linearize v(inp) v(inn) i(viop)
  let window = (time ge 450u) * (time lt 530u)
  let carrier_cos = cos(2 * pi * 125k * time) * window
  let carrier_sin = sin(2 * pi * 125k * time) * window
  let input = v(inp) - v(inn)
  let input_amplitude = sqrt(mean(input * carrier_cos) ^ 2 + mean(input * carrier_sin) ^ 2)
  let output_amplitude = sqrt(mean(i(viop) * carrier_cos) ^ 2 + mean(i(viop) * carrier_sin) ^ 2)
  let gain_carrier_us = output_amplitude / input_amplitude * 1e6
  echo gain_carrier_us = $&gain_carrier_us
end
if trim_ok = 0
  echo coil_mv = 1000
  echo idle_toggles = 99
end
.endc
.end
