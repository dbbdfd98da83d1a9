* hoist-wake pattern: the word 10110010 at 8 kbit/s from 10 mV peak at the coil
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
.param release_run=10u park_again=1
.include receiver_drive.inc

* release at 10 us, then 10110010 from 150 us, 125 us a bit, 1 us edges
vmod modulation 0 pwl(0 0 150u 0 151u 1 275u 1 276u 0 400u 0 401u 1 650u 1 651u 0 900u 0 901u 1 1025u 1 1026u 0)

.include trim_search.inc

.control
let bit_errors = 8
let width_error_pct = 100
if trim_ok = 1
  let emf_peak = 10m / trim_coil_gain
  alterparam emf = $&emf_peak
  reset
  option klu
  save v(data) v(inp) v(inn)
  * the run ends one bit after the word, which leaves the decoder its latency of up to one bit
  tran 0.1u 1.275m 0 0.1u
  let coil = v(inp) - v(inn)
  meas tran coil_peak max coil from=550u to=650u
  let coil_peak_mv = coil_peak * 1k
  echo coil_peak_mv = $&coil_peak_mv
  wrdata pattern.txt v(data)
end
if trim_ok = 0
  echo bit_errors = $&bit_errors
  echo width_error_pct = $&width_error_pct
end
.endc
.end
