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
.param release_run=58u park_again=230u
.include receiver_drive.inc

* carrier rung up over the first 20 us
* the induced voltage leads the coil envelope a(t) by the tank's 51 us time constant (e = a + 51u da/dt). The
* release at 58 us falls a quarter period after a carrier zero crossing, as a release at 250 us would.
.param ringup=20u tank=51u
vmod modulation 0 pwl(0 0 1u {tank/ringup} {ringup} {1+tank/ringup} {ringup+1u} 1)

.include trim_search.inc

.control
if trim_ok = 1
  let emf_peak = 10m / trim_coil_gain
  alterparam emf = $&emf_peak
  reset
  option klu
  save v(data) v(xrx.run) v(xrx.blank)
  tran 0.1u 538u 0 0.2u
  wrdata wake_carrier.txt v(data) v(xrx.run) v(xrx.blank)

  alterparam emf = 0
  alterparam release_run = 10u
  alterparam park_again = 30u
  reset
  option klu
  save v(data)
  tran 0.1u 230u 0 0.2u
  wrdata wake_idle.txt v(data)
end
if trim_ok = 0
  echo wake_us = 1000
  echo idle_glitches = 99
end
.endc
.end
