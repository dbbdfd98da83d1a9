* hoist-wake supply: listening and power-down currents of both supplies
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

.param powerdown=0
vmod modulation 0 dc 0
vpd pd_source 0 {(1-search)*powerdown*vlogic}

.include trim_search.inc

.control
if trim_ok = 1
  save i(vsup) i(vlogic)
  tran 0.5u 80u 0 0.5u
  meas tran active_supply avg i(vsup) from=40u to=80u
  meas tran active_logic avg i(vlogic) from=40u to=80u
  let active_ua = -(active_supply + active_logic) * 1e6
  echo active_ua = $&active_ua

  alterparam powerdown = 1
  reset
  save i(vsup) i(vlogic)
  tran 0.5u 80u 0 0.5u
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
