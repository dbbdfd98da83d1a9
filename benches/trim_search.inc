* trim search at 27 C and 3.3 V: the deck gives .param search and code, feeds vdd from
* {search*3.3+(1-search)*vdd}, holds pd_lv low while search is 1, drives trim_lv0..3 from
* vtrim0..3, and sets trim_bp to the bp node, with the coil on inp and inn. f0 is the peak of
* v(bp)/v(inp,inn), so the coil's own resonance does not enter it. The codes are stepped with
* alter and no reset, so each operating point starts from the last one.
.control
alterparam search = 1
reset
option temp = 27
setplot const
let trim_f0 = vector(16) * 0
let trim_lo = 0
let trim_hi = 15
let trim_code = 7
let trim_step = 0
let trim_ok = 1
while trim_step < 10
  if trim_f0[trim_code] = 0
    let trim_bit0 = 1.2 * (trim_code - 2 * floor(trim_code / 2))
    let trim_bit1 = 1.2 * (floor(trim_code / 2) - 2 * floor(trim_code / 4))
    let trim_bit2 = 1.2 * (floor(trim_code / 4) - 2 * floor(trim_code / 8))
    let trim_bit3 = 1.2 * floor(trim_code / 8)
    alter vtrim0 dc = $&trim_bit0
    alter vtrim1 dc = $&trim_bit1
    alter vtrim2 dc = $&trim_bit2
    alter vtrim3 dc = $&trim_bit3
    save v($trim_bp) v(inp) v(inn)
    ac lin 2001 40k 400k
    let trim_gain = mag(v($trim_bp) / (v(inp) - v(inn)))
    let trim_peak = vecmax(real(frequency) * (trim_gain ge vecmax(trim_gain)))
    if trim_peak < 41k or trim_peak > 399k
      let const.trim_ok = 0
      let trim_peak = -1
    end
    let const.trim_f0[const.trim_code] = trim_peak
    setplot const
  end
  if trim_f0[trim_code] < 125k
    let trim_lo = trim_code
  else
    let trim_hi = trim_code
  end
  if trim_hi - trim_lo > 1
    let trim_code = floor((trim_lo + trim_hi) / 2)
  else
    if trim_f0[trim_lo] = 0
      let trim_code = trim_lo
    else
      if trim_f0[trim_hi] = 0
        let trim_code = trim_hi
      else
        break
      end
    end
  end
  let trim_step = trim_step + 1
end
let trim_code = trim_hi
if abs(trim_f0[trim_lo] - 125k) < abs(trim_f0[trim_hi] - 125k)
  let trim_code = trim_lo
end
let trim_f0_khz = trim_f0[trim_code] / 1k
if trim_f0_khz < 100 or trim_f0_khz > 150
  let trim_ok = 0
end
echo trim_code = $&trim_code
echo trim_f0_khz = $&trim_f0_khz
alterparam search = 0
alterparam code = $&trim_code
reset
.endc
