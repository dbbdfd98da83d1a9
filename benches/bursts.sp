* hoist-wake bursts: every run length of carrier and silence from one to eight bits, 10 mV peak at the coil
.include ../ip/dvcccta.spice
.include ../ip/filter_core.spice
.include ../ip/bias.spice
.include ../ip/vcmbuf.spice
.include ../ip/rectifier.spice
.include ../ip/slicer.spice
.include ../ip/levelshift.spice
.include ../ip/pdnet.spice
.include ../ip/receiver.spice
.include coil.spice
.param release_run=10u
.include receiver_drive.inc

* from 150 us, 125 us a bit, carrier and silence in pairs 8+1, 1+8, 7+2, 2+7, 6+3, 3+6, 5+4, 4+5
vmod modulation 0 pwl(0 0 150u 0 151u 1 1150u 1 1151u 0 1275u 0 1276u 1 1400u 1 1401u 0
+ 2400u 0 2401u 1 3275u 1 3276u 0 3525u 0 3526u 1 3775u 1 3776u 0 4650u 0 4651u 1 5400u 1 5401u 0
+ 5775u 0 5776u 1 6150u 1 6151u 0 6900u 0 6901u 1 7525u 1 7526u 0 8025u 0 8026u 1 8525u 1 8526u 0)

.include trim_search.inc

.control
if trim_ok = 1
  save v(inp) v(inn)
  ac lin 3 124k 126k
  let coil_gain = mag(v(inp) - v(inn))
  let emf_peak = 10m / coil_gain[1]
  alterparam emf = $&emf_peak
  reset
  save v(data)
  tran 0.1u 9.2m 0 0.1u
  wrdata bursts.txt v(data)
end
if trim_ok = 0
  echo bit_errors = 72
end
.endc
.end
