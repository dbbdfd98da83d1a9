* hoist-wake wake: power-down release with the carrier present, then with the input idle, each followed by
* a 20 us power-down and a second release. The carrier run is parked again with data high, the idle run
* 30 us after its release, inside the release sequence.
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
.param release_run=250u park_again=230u
.include receiver_drive.inc

* carrier on from the start, so the coil has rung up by the release at 250 us
vmod modulation 0 dc 1

.include trim_search.inc

.control
if trim_ok = 1
  let emf_peak = 10m / trim_coil_gain
  alterparam emf = $&emf_peak
  reset
  save v(data) v(xrx.run) v(xrx.blank)
  tran 0.1u 730u 0 0.1u
  wrdata wake_carrier.txt v(data) v(xrx.run) v(xrx.blank)

  alterparam emf = 0
  alterparam park_again = 30u
  reset
  save v(data)
  tran 0.1u 470u 0 0.1u
  wrdata wake_idle.txt v(data)
end
if trim_ok = 0
  echo wake_us = 1000
  echo idle_glitches = 99
end
.endc
.end
