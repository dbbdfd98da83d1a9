* vcm follower loop gain and output impedance
.include ../ip/bias.spice
.include ../ip/vcmbuf.spice
.options method=gear reltol=1e-4

vsupply vdd 0 {vdd}
rpd 0 pd 10k
rpdb vdd pdb 10k
xbias 0 0 0 vdd vdd 0 pd pdb ib1_1 ib1_2 ib1_3 ib2_1 ib2_2 ib2_3 ibr ibs ith vcm bgood bias
xload_ib1_1 ib1_1 ib1_1 0 0 sg13_hv_nmos w=2u l=4u ng=1
xload_ib1_2 ib1_2 ib1_2 0 0 sg13_hv_nmos w=2u l=4u ng=1
xload_ib1_3 ib1_3 ib1_3 0 0 sg13_hv_nmos w=2u l=4u ng=1
xload_ib2_1 ib2_1 ib2_1 0 0 sg13_hv_nmos w=2u l=4u ng=1
xload_ib2_2 ib2_2 ib2_2 0 0 sg13_hv_nmos w=2u l=4u ng=1
xload_ib2_3 ib2_3 ib2_3 0 0 sg13_hv_nmos w=2u l=4u ng=1
xload_ibr ibr ibr 0 0 sg13_hv_nmos w=2u l=4u ng=1
xload_ith ith ith 0 0 sg13_hv_nmos w=2u l=4u ng=1

* filter load on vcm, and the test current for its impedance
cfilter vcm 0 20p
itest 0 vcm dc 0 ac 1

* a second follower, biased from ibs, with its loop opened at inn
vtap tap 0 {vdd/2}
xfollower tap inn out ibs vdd 0 pd pdb vcmbuf
cload out 0 20p
lbreak out inn 1G
cinject inn inject 1
vinject inject 0 dc 0 ac 1

.control
save v(vcm) v(out) v(inn)
ac dec 40 100 100meg
let gain = -v(out)/v(inn)
let gain_db = db(gain)
let phase = 180/pi*cph(gain)
let impedance = mag(v(vcm))
meas ac unity when gain_db=0 fall=1
meas ac phase_unity find phase at=unity
meas ac zout find impedance at=125k
let margin = -1e3
if unity > 0
  let margin = 180 + phase_unity
end
let unity_khz = unity/1e3
let zout_ohm = 1e6
if zout > 0
  let zout_ohm = zout
end
echo "phase_margin_deg = $&margin"
echo "unity_gain_khz = $&unity_khz"
echo "vcm_zout_ohm = $&zout_ohm"
.endc
.end
