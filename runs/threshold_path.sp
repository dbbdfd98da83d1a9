* hoist-wake threshold path: trip current of the rectifier and slicer with their own bias, one mismatch sample
.include ../ip/bias.spice
.include ../ip/vcmbuf.spice
.include ../ip/rectifier.spice
.include ../ip/slicer.spice

* supplies, power-down release at 10 us and code 8, with blank ended by the slicer timer
.param offset=0 ramp_start=160u ramp_stop=1160u ramp_low=70n ramp_high=220n
vsup vdd 0 {vdd}
vlogic vddd 0 {vddd}
vpd pd_source 0 pwl(0 {vdd} 10u {vdd} 10.1u 0)
rpd pd_source pd 10k
vpdb pdb_source 0 pwl(0 0 10u 0 10.1u {vdd})
rpdb pdb_source pdb 10k
vtrim3 trim3 0 {vdd}
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xbias trim0 trim1 trim2 trim3 vdd 0 pd pdb ib1_1 ib1_2 ib1_3 ib2_1 ib2_2 ib2_3 ibr ibs ith vcm bgood bias
xrectifier iop env ibr vcm vdd 0 pd rectifier
xslicer env ith ibs pd blank data vdd vddd 0 pd slicer
xw1 iop 0 cparasitic c=25f
xw2 env 0 cparasitic c=15f
xw3 ith 0 cparasitic c=15f
xw4 data 0 cparasitic c=10f
xw5 blank 0 cparasitic c=15f

* conveyor loads of the unused bias outputs
xload1 ib1_1 ib1_1 0 0 sg13_hv_nmos w=4u l=4u
xload2 ib1_2 ib1_2 0 0 sg13_hv_nmos w=4u l=4u
xload3 ib1_3 ib1_3 0 0 sg13_hv_nmos w=4u l=4u
xload4 ib2_1 ib2_1 0 0 sg13_hv_nmos w=4u l=4u
xload5 ib2_2 ib2_2 0 0 sg13_hv_nmos w=4u l=4u
xload6 ib2_3 ib2_3 0 0 sg13_hv_nmos w=4u l=4u

* ramped 125 kHz current and a dc offset through the output impedance of d1's o+ stage
vramp amplitude 0 pwl(0 0 {ramp_start} 0 {ramp_start+1u} {ramp_low} {ramp_stop} {ramp_high})
bnorton vcm iop i = v(amplitude) * sin(2 * pi * 125k * time) + {offset} * (time > 20u)
rnorton iop vcm 5meg
cnorton iop vcm 0.2p

.control
save v(data) v(env) v(xrectifier.s) v(vcm)
tran 0.2u 1.16m 0 0.2u
meas tran idle_high max v(data) from=62u to=160u
let trip = 0
meas tran trip when v(data) = 0.6 rise=1 from=160u to=1.16m
let trip_na = 1e6
if trip > 160u and idle_high < 0.6
  * the envelope node lags the ramp by its 10 us time constant
  let trip_na = (70n + (trip - 10u - 160u) / 1m * 150n) * 1e9
end
let servo_mv = (v(xrectifier.s)[length(time) - 1] - v(vcm)[length(time) - 1]) * 1e3
echo trip_na = $&trip_na
echo servo_mv = $&servo_mv
.endc
.end
