* trim search at 27 C and 3.3 V by .ac of the band-pass response v(bp, vcm)/v(inp, inn)
* f0 is the geometric mean of the -3 dB points. Code 8 is measured first. f0 follows the trim current
* (16 + code)/23 almost in proportion (codes 0 and 15 span 1.92 in f0 against 1.94 in current at every corner,
* extracted core), which predicts the next code. The search then steps from the best code toward 125 kHz until the
* neighbour on that side has been measured, or until the law, with its exponent taken from the two nearest
* measured codes, puts that neighbour at least 1.25 kHz further from 125 kHz than the best code. One code step is
* about 5 kHz there, so the code closest to 125 kHz is found with two to four sweeps.
* Each sweep also gives the coil gain v(inp, inn) at 125 kHz, which the benches use to set the carrier.
.control
* a sweep whose newton iteration fails falls back to ngspice's transient operating point. 80 us let bgood,
* blank, vcm and the servos settle, where the default of 10 us leaves vcm low. The supplies ramp over the
* first 10 us, as at power-up, and the steps are 20 ns; switched on at once, or in 100 ns steps, the receiver
* lost convergence in some mismatch samples.
optran 1 1 1 20n 80u 10u
setplot const
let trim_f0 = vector(16) * 0
let trim_quality = vector(16) * 0
let trim_gain = vector(16) * 0
let trim_next = 8
let trim_ok = 1
let trim_sweeps = 0
let trim_centre = 0
let trim_width = 1
let trim_carrier_gain = 0
while trim_next >= 0
  alterparam search = 1
  alterparam code = $&trim_next
  reset
  option temp = 27
  save v($trim_bp) v($trim_vcm) v(inp) v(inn)
  * the coil gain is read at point 99, which these limits put at 125 kHz within 1e-6. A separate .ac would
  * solve another operating point from the start, as every .ac, op and tran does, at about 20 s each.
  ac dec 200 39981.6 399908.4
  set trim_plot = $curplot
  let trim_h = mag((v($trim_bp) - v($trim_vcm)) / (v(inp) - v(inn)))
  let trim_coil = mag(v(inp) - v(inn))
  let trim_fr = real(frequency)
  let trim_n = length(trim_h)
  let const.trim_carrier_gain = 0
  if abs(trim_fr[99] - 125k) < 1
    let const.trim_carrier_gain = trim_coil[99]
  end
  let trim_top = 0
  let trim_at = 0
  let trim_k = 0
  while trim_k < trim_n
    if trim_h[trim_k] > trim_top
      let trim_top = trim_h[trim_k]
      let trim_at = trim_k
    end
    let trim_k = trim_k + 1
  end
  let trim_level = trim_top / sqrt(2)
  let trim_low = 0
  let trim_k = trim_at
  while trim_k > 0
    if trim_h[trim_k - 1] < trim_level
      let trim_share = (trim_level - trim_h[trim_k - 1]) / (trim_h[trim_k] - trim_h[trim_k - 1])
      let trim_low = exp(ln(trim_fr[trim_k - 1]) + trim_share * ln(trim_fr[trim_k] / trim_fr[trim_k - 1]))
      break
    end
    let trim_k = trim_k - 1
  end
  let trim_high = 0
  let trim_k = trim_at
  while trim_k < trim_n - 1
    if trim_h[trim_k + 1] < trim_level
      let trim_share = (trim_h[trim_k] - trim_level) / (trim_h[trim_k] - trim_h[trim_k + 1])
      let trim_high = exp(ln(trim_fr[trim_k]) + trim_share * ln(trim_fr[trim_k + 1] / trim_fr[trim_k]))
      break
    end
    let trim_k = trim_k + 1
  end
  let const.trim_centre = 0
  let const.trim_width = 1
  if trim_low > 0 and trim_high > 0
    let const.trim_centre = sqrt(trim_low * trim_high)
    let const.trim_width = trim_high - trim_low
  end
  setplot const
  destroy $trim_plot

  let trim_sweeps = trim_sweeps + 1
  if trim_centre = 0 or trim_carrier_gain = 0
    let trim_ok = 0
    break
  end
  let trim_f0[trim_next] = trim_centre
  let trim_quality[trim_next] = trim_centre / trim_width
  let trim_gain[trim_next] = trim_carrier_gain

  let trim_best = -1
  let trim_k = 0
  while trim_k < 16
    if trim_f0[trim_k] > 0
      if trim_best < 0
        let trim_best = trim_k
      end
      if abs(trim_f0[trim_k] - 125k) < abs(trim_f0[trim_best] - 125k)
        let trim_best = trim_k
      end
    end
    let trim_k = trim_k + 1
  end
  if trim_sweeps = 1
    let trim_next = floor((16 + 8) * 125k / trim_f0[8] - 16 + 0.5)
    if trim_next < 0
      let trim_next = 0
    end
    if trim_next > 15
      let trim_next = 15
    end
  end
  if trim_f0[trim_next] > 0
    let trim_next = trim_best + 1
    if trim_f0[trim_best] > 125k
      let trim_next = trim_best - 1
    end
    if trim_next < 0 or trim_next > 15
      let trim_next = -1
    else
      if trim_f0[trim_next] > 0
        let trim_next = -1
      end
    end
    if trim_next >= 0
      let trim_exponent = 1
      let trim_apart = 16
      let trim_k = 0
      while trim_k < 16
        if trim_f0[trim_k] > 0 and trim_k <> trim_best and abs(trim_k - trim_best) < trim_apart
          let trim_apart = abs(trim_k - trim_best)
          let trim_exponent = ln(trim_f0[trim_best] / trim_f0[trim_k]) / ln((16 + trim_best) / (16 + trim_k))
        end
        let trim_k = trim_k + 1
      end
      let trim_guess = trim_f0[trim_best] * exp(trim_exponent * ln((16 + trim_next) / (16 + trim_best)))
      if abs(trim_guess - 125k) - abs(trim_f0[trim_best] - 125k) > 1.25k
        let trim_next = -1
      end
    end
  end
end
let trim_code = -1
let trim_f0_khz = 0
let trim_q = 0
let trim_coil_gain = 0
if trim_ok = 1
  let trim_code = trim_best
  let trim_f0_khz = trim_f0[trim_best] / 1k
  let trim_q = trim_quality[trim_best]
  let trim_coil_gain = trim_gain[trim_best]
end
echo trim_code = $&trim_code
echo trim_f0_khz = $&trim_f0_khz
echo trim_q = $&trim_q
echo trim_sweeps = $&trim_sweeps
echo trim_coil_gain = $&trim_coil_gain
alterparam search = 0
alterparam code = $&trim_code
reset
.endc
