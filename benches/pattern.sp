* hoist-wake pattern: 10110010 at 8 kbit/s from 10 mV peak at the coil
.include ../ip/dvcccta.spice
.include ../ip/filter_core.spice
.include ../ip/bias.spice
.include ../ip/rectifier.spice
.include ../ip/slicer.spice
.include ../ip/levelshift.spice
.include ../ip/pdnet.spice
.include ../ip/receiver.spice
.include coil.spice
.include receiver_drive.inc

* pattern 10110010 from 100 us, 125 us a bit, 1 us edges
vmod modulation 0 pwl(0 0 100u 0 101u 1 225u 1 226u 0 350u 0 351u 1 600u 1 601u 0 850u 0 851u 1 975u 1 976u 0)
vpd pd_source 0 0

.include trim_search.inc

.control
let bit_errors = 8
let width_error_pct = 100
if trim_ok = 1
  save v(inp) v(inn)
  ac lin 3 124k 126k
  let coil_gain = mag(v(inp) - v(inn))
  let emf_peak = 10m / coil_gain[1]
  alterparam emf = $&emf_peak
  reset
  save v(data) v(inp) v(inn)
  tran 0.2u 1.3m 0 0.2u
  meas tran coil_peak max v(inp,inn) from=500u to=600u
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
