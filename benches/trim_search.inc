* trim search at 27 C and 3.3 V, in the time domain from a power-down release, because Newton iteration
* does not reliably find the receiver's active operating point for an ac analysis. The deck gives .param
* search, code and tone, feeds vdd from {search*3.3+(1-search)*vdd}, releases pd_lv at 2 us while search
* is 1, adds {tone} at 112.5 kHz and 137.5 kHz to the coil's induced voltage, drives trim_lv0..3 from
* vtrim0..3, and sets trim_bp to the bp node and trim_vcm to the vcm node. f0 and Q come from the
* band-pass response v(bp)/v(inp,inn) at the two tones, over 150 us to 230 us, which holds whole cycles
* of both tones and of 125 kHz. The code is estimated at code 8, measured again at the estimate, and
* estimated once more; trim_f0_khz is the f0 that the last measurement and the trim law give for it.
.control
alterparam search = 1
reset
option temp = 27
setplot const
let trim_code = 8
let trim_ok = 1
let trim_f0 = 0
let trim_q = 0
let trim_pass = 0
while trim_pass < 2
  let trim_bit0 = 1.2 * (trim_code - 2 * floor(trim_code / 2))
  let trim_bit1 = 1.2 * (floor(trim_code / 2) - 2 * floor(trim_code / 4))
  let trim_bit2 = 1.2 * (floor(trim_code / 4) - 2 * floor(trim_code / 8))
  let trim_bit3 = 1.2 * floor(trim_code / 8)
  alter vtrim0 dc = $&trim_bit0
  alter vtrim1 dc = $&trim_bit1
  alter vtrim2 dc = $&trim_bit2
  alter vtrim3 dc = $&trim_bit3
  save v($trim_bp) v($trim_vcm) v(inp) v(inn)
  tran 0.2u 230u 0 0.2u
  linearize v($trim_bp) v($trim_vcm) v(inp) v(inn)
  let trim_time = time
  let trim_window = (trim_time ge 150u) * (trim_time lt 230u)
  let trim_band = v($trim_bp) - v($trim_vcm)
  let trim_input = v(inp) - v(inn)
  let trim_u = vector(2)
  let trim_f = vector(2)
  let trim_f[0] = 112.5k
  let trim_f[1] = 137.5k
  let trim_k = 0
  while trim_k < 2
    let trim_c = cos(2 * pi * trim_f[trim_k] * trim_time) * trim_window
    let trim_s = sin(2 * pi * trim_f[trim_k] * trim_time) * trim_window
    let trim_bi = mean(trim_band * trim_c)
    let trim_bq = -mean(trim_band * trim_s)
    let trim_ii = mean(trim_input * trim_c)
    let trim_iq = -mean(trim_input * trim_s)
    let trim_u[trim_k] = (trim_iq * trim_bi - trim_ii * trim_bq) / (trim_ii * trim_bi + trim_iq * trim_bq)
    let trim_k = trim_k + 1
  end
  let trim_square = trim_f[0] * trim_f[1] * (trim_u[1] * trim_f[0] - trim_u[0] * trim_f[1]) / (trim_u[1] * trim_f[1] - trim_u[0] * trim_f[0])
  let trim_measured = 0
  if trim_square > 0
    let trim_measured = sqrt(trim_square)
  end
  let const.trim_f0 = trim_measured
  let const.trim_q = trim_u[0] * trim_f[0] * trim_measured / (trim_f[0] ^ 2 - trim_square)
  setplot const
  if trim_f0 < 50k or trim_f0 > 250k
    let trim_ok = 0
    break
  end
  let trim_measured_code = trim_code
  let trim_code = floor(125k / trim_f0 * (20 + trim_code) - 20 + 0.5)
  if trim_code < 0
    let trim_code = 0
  end
  if trim_code > 15
    let trim_code = 15
  end
  let trim_pass = trim_pass + 1
end
let trim_f0_khz = trim_f0 / 1k * (20 + trim_code) / (20 + trim_measured_code)
if trim_f0_khz < 100 or trim_f0_khz > 150
  let trim_ok = 0
end
echo trim_code = $&trim_code
echo trim_f0_khz = $&trim_f0_khz
echo trim_q = $&trim_q
alterparam search = 0
alterparam code = $&trim_code
reset
.endc
