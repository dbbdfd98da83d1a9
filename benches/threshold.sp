* hoist-wake threshold: coil-referred detection threshold through the whole receiver, and idle toggles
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

* carrier envelope at the coil in mV
* the input is idle until 190 us. The induced voltage leads the wanted coil envelope a(t) by the tank's 51 us
* time constant (e = a + 51u da/dt), so the coil reaches 1.5 mV at 210 us and then rises by 0.04 mV a
* microsecond.
.param carrier_on=190u ringup=20u tank=51u ramp_low=1.5 ramp_slope=40k ramp_end=400u
.param ringup_slope={ramp_low/ringup}
vmod modulation 0 pwl(0 0 {carrier_on} 0 {carrier_on+1u} {tank*ringup_slope}
+ {carrier_on+ringup} {ramp_low+tank*ringup_slope} {carrier_on+ringup+1u} {ramp_low+tank*ramp_slope}
+ {ramp_end} {ramp_low+ramp_slope*(ramp_end-carrier_on-ringup)+tank*ramp_slope})

* stops the transient at the first data edge under carrier, and not at an idle toggle
bcarrier_data carrier_data 0 v = v(data) * (time > {carrier_on})

* the corner's temperature, read back to decide the second run at 125 C
btemperature temperature 0 v = temper

.include trim_search.inc

.control
if trim_ok = 1
  let emf_unit = 1m / trim_coil_gain
  alterparam emf = $&emf_unit
  reset
  option klu
  save v(data) v(xrx.blank) v(inp) v(inn) v(carrier_data) v(temperature)
  stop when v(carrier_data) > 0.8
  tran 0.1u 400u 0 0.15u
  wrdata threshold.txt v(data) v(xrx.blank) v(inp) v(inn)
  let corner_temperature = v(temperature)[0]

  * typical and slow parts again at 125 C with the code held; the fast corner runs at 125 C already
  if corner_temperature < 100
    reset
    option temp = 125
    option klu
    save v(data) v(xrx.blank) v(inp) v(inn) v(carrier_data) v(temperature)
    stop when v(carrier_data) > 0.8
    tran 0.1u 400u 0 0.15u
    wrdata threshold_hot.txt v(data) v(xrx.blank) v(inp) v(inn)
    let hot_temperature = v(temperature)[0]
    echo hot_temperature = $&hot_temperature
  end
end
if trim_ok = 0
  echo coil_mv = 1000
  echo idle_toggles = 99
  echo hot_coil_mv = 1000
  echo hot_idle_toggles = 99
end
.endc
.end
