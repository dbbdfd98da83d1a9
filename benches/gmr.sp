* gm r of d2's x pair over temperature and supply, trim code 8
.include ../ip/bias.spice
.include ../ip/vcmbuf.spice
.include ../ip/dvcccta.spice
.options method=gear reltol=1e-4

vsupply vdd 0 {vdd}
rpd 0 pd 10k
rpdb vdd pdb 10k
rtrim0 0 trim0 10k
rtrim1 0 trim1 10k
rtrim2 0 trim2 10k
rtrim3 vdd trim3 10k
xbias trim0 trim1 trim2 trim3 vdd 0 pd pdb ib1_1 ib1_2 ib1_3 ib2_1 ib2_2 ib2_3 ibr ibs ith vcm bgood bias

* the three conveyors as the filter wires them, with bp, lp, hp and iop held at vcm
vsense ib1_2 d2_ib1 0
xd1 vcm vcm vcm vcm vcm vcm vcm vcm ib1_1 ib2_1 vcm vdd 0 pd dvcccta
xd2 d2_y1 vcm d2_x vcm vcm vcm vcm vcm d2_ib1 ib2_2 vcm vdd 0 pd dvcccta
xd3 vcm vcm vcm vcm vcm vcm vcm vcm ib1_3 ib2_3 vcm vdd 0 pd dvcccta
vdrive d2_y1 vcm dc 0 ac 1
vx d2_x vcm 0

* rectifier, slicer and threshold loads
xload_ibr ibr ibr 0 0 sg13_hv_nmos w=4u l=4u ng=4
xload_ibs ibs ibs 0 0 sg13_hv_nmos w=4u l=4u ng=4
xload_ith ith 0 0 rppd w=0.5u l=3077u b=0
xwire_vcm vcm 0 cparasitic c=60f

.control
let temps = vector(5)
let supplies = vector(5)
let temps[0] = -40
let temps[1] = 27
let temps[2] = 125
let temps[3] = 27
let temps[4] = 27
let supplies[0] = 3.3
let supplies[1] = 3.3
let supplies[2] = 3.3
let supplies[3] = 2.7
let supplies[4] = 3.6
let gmr = vector(5)
let bias_na = vector(5)
let k = 0
while k < 5
  let t = temps[k]
  let s = supplies[k]
  option temp = $&t
  alter vsupply dc = $&s
  op
  let bias_na[k] = i(vsense)*1e9
  ac lin 1 1k 1k
  let gmr[k] = mag(i(vx))*@n.xbias.xcore_resistor.nr1[r_dc]
  let k = k + 1
end
let g0 = gmr[0]
let g1 = gmr[1]
let g2 = gmr[2]
let g3 = gmr[3]
let g4 = gmr[4]
let highest = g0
let lowest = g0
if g1 > highest
  let highest = g1
end
if g2 > highest
  let highest = g2
end
if g1 < lowest
  let lowest = g1
end
if g2 < lowest
  let lowest = g2
end
let temperature_spread = 100*(highest - lowest)/g1
let supply_spread = 100*abs(g4 - g3)/g1
let b0 = bias_na[0]
let b1 = bias_na[1]
let b2 = bias_na[2]
let b3 = bias_na[3]
let b4 = bias_na[4]
echo "gmr_m40c = $&g0"
echo "gmr_27c = $&g1"
echo "gmr_125c = $&g2"
echo "gmr_2v7 = $&g3"
echo "gmr_3v6 = $&g4"
echo "gmr_temperature_spread_pct = $&temperature_spread"
echo "gmr_supply_spread_pct = $&supply_spread"
echo "ib1_2_m40c_na = $&b0"
echo "ib1_2_27c_na = $&b1"
echo "ib1_2_125c_na = $&b2"
echo "ib1_2_2v7_na = $&b3"
echo "ib1_2_3v6_na = $&b4"
.endc
.end
