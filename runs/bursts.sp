* hoist-wake bursts: the word 10110010, then eight bits of carrier and eight of silence, 10 mV peak at the coil
.include ../ip/dvcccta.spice
.include ../ip/filter_core.spice
.include ../ip/bias.spice
.include ../ip/vcmbuf.spice
.include ../ip/rectifier.spice
.include ../ip/slicer.spice
.include ../ip/levelshift.spice
.include ../ip/pdnet.spice
.include ../ip/receiver.spice
.include ../benches/coil.spice
.param release_run=10u park_again=1
.include ../benches/receiver_drive.inc

* from 150 us, 125 us a bit, 10110010 11111111 00000000
vmod modulation 0 pwl(0 0 150u 0 151u 1 275u 1 276u 0 400u 0 401u 1 650u 1 651u 0 900u 0 901u 1 1025u 1 1026u 0
+ 1150u 0 1151u 1 2150u 1 2151u 0)

.include ../benches/trim_search.inc

.control
if trim_ok = 1
  let emf_peak = 10m / trim_coil_gain
  alterparam emf = $&emf_peak
  reset
  save v(data)
  tran 0.1u 3.3m 0 0.1u
  wrdata bursts.txt v(data)
end
if trim_ok = 0
  echo bit_errors = 24
end
.endc
.end
