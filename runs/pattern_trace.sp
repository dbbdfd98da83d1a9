* hoist-wake pattern trace: the pattern bench's word at 10 mV peak, with the coil, envelope and threshold nodes kept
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

* release at 10 us, then 10110010 from 150 us, 125 us a bit, 1 us edges
vmod modulation 0 pwl(0 0 150u 0 151u 1 275u 1 276u 0 400u 0 401u 1 650u 1 651u 0 900u 0 901u 1 1025u 1 1026u 0)

.include ../benches/trim_search.inc

.control
if trim_ok = 1
  let emf_peak = 10m / trim_coil_gain
  alterparam emf = $&emf_peak
  reset
  save v(data) v(inp) v(inn) v(xrx.env) v(xrx.ith)
  tran 0.1u 1.275m 0 0.1u
  wrdata pattern_trace.txt v(inp)-v(inn) v(xrx.env) v(xrx.ith) v(data)
end
if trim_ok = 0
  echo trace_written = 0
end
.endc
.end
