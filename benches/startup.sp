* bias start-up after power-down release, after a slow supply ramp and after a supply dip
.include ../ip/bias.spice
.include ../ip/vcmbuf.spice
* trtol 1 keeps the steps of the supply ramp short where the three biases cross their start-up region, where
* the default step control loses convergence near 1.5 V
.options method=gear reltol=1e-4 trtol=1

.param release=20u ramp=1m dip=100u

* release from power-down with the supply present
vsupply1 vdd1 0 {vdd}
vpd1 pd1_drive 0 pwl(0 {vdd} {release} {vdd} {release+100n} 0)
vpdb1 pdb1_drive 0 pwl(0 0 {release} 0 {release+100n} {vdd})
rpd1 pd1_drive pd1 10k
rpdb1 pdb1_drive pdb1 10k
xbias1 0 0 0 vdd1 vdd1 0 pd1 pdb1 b1_ib1_1 b1_ib1_2 b1_ib1_3 b1_ib2_1 b1_ib2_2 b1_ib2_3 b1_ibr b1_ibs b1_ith vcm1 bgood1 bias
vsense1 b1_ibr b1_ibr_load 0
xload1_ib1_1 b1_ib1_1 b1_ib1_1 0 0 sg13_hv_nmos w=2u l=4u ng=1
xload1_ib1_2 b1_ib1_2 b1_ib1_2 0 0 sg13_hv_nmos w=2u l=4u ng=1
xload1_ib1_3 b1_ib1_3 b1_ib1_3 0 0 sg13_hv_nmos w=2u l=4u ng=1
xload1_ib2_1 b1_ib2_1 b1_ib2_1 0 0 sg13_hv_nmos w=2u l=4u ng=1
xload1_ib2_2 b1_ib2_2 b1_ib2_2 0 0 sg13_hv_nmos w=2u l=4u ng=1
xload1_ib2_3 b1_ib2_3 b1_ib2_3 0 0 sg13_hv_nmos w=2u l=4u ng=1
xload1_ibr b1_ibr_load b1_ibr_load 0 0 sg13_hv_nmos w=2u l=4u ng=1
xload1_ibs b1_ibs b1_ibs 0 0 sg13_hv_nmos w=2u l=4u ng=1
xload1_ith b1_ith b1_ith 0 0 sg13_hv_nmos w=2u l=4u ng=1
cfilter1 vcm1 0 20p
ifilter1 vcm1 0 sin(0 0.3u 125k)

* supply ramp with power-down low
vsupply2 vdd2 0 pwl(0 0 {ramp} {vdd})
rpd2 0 pd2 10k
rpdb2 vdd2 pdb2 10k
xbias2 0 0 0 vdd2 vdd2 0 pd2 pdb2 b2_ib1_1 b2_ib1_2 b2_ib1_3 b2_ib2_1 b2_ib2_2 b2_ib2_3 b2_ibr b2_ibs b2_ith vcm2 bgood2 bias
vsense2 b2_ibr b2_ibr_load 0
xload2_ib1_1 b2_ib1_1 b2_ib1_1 0 0 sg13_hv_nmos w=2u l=4u ng=1
xload2_ib1_2 b2_ib1_2 b2_ib1_2 0 0 sg13_hv_nmos w=2u l=4u ng=1
xload2_ib1_3 b2_ib1_3 b2_ib1_3 0 0 sg13_hv_nmos w=2u l=4u ng=1
xload2_ib2_1 b2_ib2_1 b2_ib2_1 0 0 sg13_hv_nmos w=2u l=4u ng=1
xload2_ib2_2 b2_ib2_2 b2_ib2_2 0 0 sg13_hv_nmos w=2u l=4u ng=1
xload2_ib2_3 b2_ib2_3 b2_ib2_3 0 0 sg13_hv_nmos w=2u l=4u ng=1
xload2_ibr b2_ibr_load b2_ibr_load 0 0 sg13_hv_nmos w=2u l=4u ng=1
xload2_ibs b2_ibs b2_ibs 0 0 sg13_hv_nmos w=2u l=4u ng=1
xload2_ith b2_ith b2_ith 0 0 sg13_hv_nmos w=2u l=4u ng=1
cfilter2 vcm2 0 20p
ifilter2 vcm2 0 sin(0 0.3u 125k)

* 1 us dip to 1.5 V with power-down low
vsupply3 vdd3 0 pwl(0 {vdd} {dip} {vdd} {dip+0.1u} 1.5 {dip+1.1u} 1.5 {dip+1.2u} {vdd})
rpd3 0 pd3 10k
rpdb3 vdd3 pdb3 10k
xbias3 0 0 0 vdd3 vdd3 0 pd3 pdb3 b3_ib1_1 b3_ib1_2 b3_ib1_3 b3_ib2_1 b3_ib2_2 b3_ib2_3 b3_ibr b3_ibs b3_ith vcm3 bgood3 bias
vsense3 b3_ibr b3_ibr_load 0
xload3_ib1_1 b3_ib1_1 b3_ib1_1 0 0 sg13_hv_nmos w=2u l=4u ng=1
xload3_ib1_2 b3_ib1_2 b3_ib1_2 0 0 sg13_hv_nmos w=2u l=4u ng=1
xload3_ib1_3 b3_ib1_3 b3_ib1_3 0 0 sg13_hv_nmos w=2u l=4u ng=1
xload3_ib2_1 b3_ib2_1 b3_ib2_1 0 0 sg13_hv_nmos w=2u l=4u ng=1
xload3_ib2_2 b3_ib2_2 b3_ib2_2 0 0 sg13_hv_nmos w=2u l=4u ng=1
xload3_ib2_3 b3_ib2_3 b3_ib2_3 0 0 sg13_hv_nmos w=2u l=4u ng=1
xload3_ibr b3_ibr_load b3_ibr_load 0 0 sg13_hv_nmos w=2u l=4u ng=1
xload3_ibs b3_ibs b3_ibs 0 0 sg13_hv_nmos w=2u l=4u ng=1
xload3_ith b3_ith b3_ith 0 0 sg13_hv_nmos w=2u l=4u ng=1
cfilter3 vcm3 0 20p
ifilter3 vcm3 0 sin(0 0.3u 125k)

.control
option klu
save i(vsense1) i(vsense2) i(vsense3) i(vsupply1) v(bgood1) v(vdd1) v(bgood2) v(vdd2) v(bgood3) v(vcm1)
tran 50n 1.25m 0 0.2u

* case 1, release
meas tran final1 avg i(vsense1) from=150u to=200u
meas tran supply_level find v(vdd1) at=100u
let half_supply = 0.5*supply_level
meas tran bgood_rise when v(bgood1)=half_supply rise=1
meas tran supply1 avg i(vsupply1) from=150u to=200u
meas tran parked1 avg i(vsupply1) from=5u to=18u

* case 2, supply ramp, counted from 90% of the final supply
meas tran final2 avg i(vsense2) from=1.15m to=1.25m
let level2 = 0.9*final2
meas tran rise2 when i(vsense2)=level2 cross=last

* case 3, supply dip, counted from the end of the dip
meas tran before3 avg i(vsense3) from=80u to=99u
meas tran final3 avg i(vsense3) from=200u to=250u
meas tran low3 min i(vsense3) from=100u to=102u
meas tran bgood_dip find v(bgood3) at=250u

* bgood as a fraction of its own supply, so a glitch during the ramp counts too
* below 0.8 V the logic has no defined level and is not judged
let good1 = (v(bgood1)/(v(vdd1) + 1e-3))*(v(vdd1) gt 0.8)
let good2 = (v(bgood2)/(v(vdd2) + 1e-3))*(v(vdd2) gt 0.8)
meas tran vcm_final find v(vcm1) at=200u
meas tran good_end find good2 at=1.25m

* falling edges of bgood
let falls1 = 0
let falls2 = 0
let high1 = 0
let high2 = 0
let k = 0
while k < length(good1)
  if good1[k] > 0.5
    let high1 = 1
  else
    if high1 = 1
      let falls1 = falls1 + 1
      let high1 = 0
    end
  end
  if good2[k] > 0.5
    let high2 = 1
  else
    if high2 = 1
      let falls2 = falls2 + 1
      let high2 = 0
    end
  end
  let k = k + 1
end

let settle2 = 1e3
if rise2 > 0
  let settle2 = (rise2 - 0.9e-3)*1e6
  if settle2 < 0
    let settle2 = 0
  end
end

* last sample outside 10% of the final current, after the release and after the start of the dip
let release = 20.05e-6
let dip_end = 101.2e-6
let outside1 = 0
let outside3 = 0
let k = 0
while k < length(time)
  if time[k] > 20e-6
    if time[k] < 200e-6
      if abs(i(vsense1)[k] - final1) > abs(0.1*final1)
        let outside1 = time[k]
      end
    end
  end
  if time[k] > 100e-6
    if abs(i(vsense3)[k] - final3) > abs(0.1*final3)
      let outside3 = time[k]
    end
  end
  let k = k + 1
end

* a bias that never starts leaves final1 near zero and keeps the failing value
let settle1 = 1e3
if final1 > 50e-9
  let settle1 = (outside1 - release)*1e6
  if settle1 < 0
    let settle1 = 0
  end
end

let settle3 = 1e3
if final3 > 0.5*before3
  let settle3 = (outside3 - dip_end)*1e6
  if settle3 < 0
    let settle3 = 0
  end
end
let dip_low_fraction = low3/before3
let dip_return_fraction = final3/before3
let bgood_time = 1e3
if bgood_rise > 0
  let bgood_time = (bgood_rise - release)*1e6
end
let supply_ua = -supply1*1e6
let parked_ua = -parked1*1e6
let ibr_na = final1*1e9
echo "settle_us = $&settle1"
echo "settle_us = $&settle2"
echo "settle_us = $&settle3"
echo "dip_low_fraction = $&dip_low_fraction"
echo "dip_return_fraction = $&dip_return_fraction"
echo "bgood_after_dip_v = $&bgood_dip"
echo "bgood_us = $&bgood_time"
echo "bgood_glitches = $&falls1"
echo "bgood_glitches = $&falls2"
echo "bgood_end_ramp = $&good_end"
echo "vcm_v = $&vcm_final"
echo "startup_current_ua = $&supply_ua"
echo "powerdown_current_ua = $&parked_ua"
echo "ibr_na = $&ibr_na"
.endc
.end
