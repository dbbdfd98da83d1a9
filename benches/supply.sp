* hoist-wake supply: listening and power-down currents of both supplies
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

* release at 10 us; a release time past the run keeps the part in power-down
vmod modulation 0 dc 0

.include trim_search.inc

.control
if trim_ok = 1
  option klu
  save i(vsup) i(vlogic)
  tran 0.1u 200u 0 0.1u
  meas tran active_supply avg i(vsup) from=150u to=200u
  meas tran active_logic avg i(vlogic) from=150u to=200u
  let active_ua = -(active_supply + active_logic) * 1e6
  echo active_ua = $&active_ua

  alterparam release_run = 1
  reset
  option klu
  save i(vsup) i(vlogic)
  tran 0.1u 80u 0 0.1u
  meas tran powerdown_supply avg i(vsup) from=40u to=80u
  meas tran powerdown_logic avg i(vlogic) from=40u to=80u
  let powerdown_ua = -(powerdown_supply + powerdown_logic) * 1e6
  echo powerdown_ua = $&powerdown_ua
end
if trim_ok = 0
  echo active_ua = 1000
  echo powerdown_ua = 1000
end
.endc
.end
