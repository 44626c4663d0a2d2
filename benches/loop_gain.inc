* Loop gain and phase margin from the port impedances z11, z12, z21 and z22
* of one configuration, named by $config. Included inside a .control loop.
let det = z11*z22 - z12*z21
let y11 = z22/det
let y12 = -z12/det
let y21 = -z21/det
let y22 = z11/det
let loop = (y21 - y12)*(-y12)/(y11*y22 - y12*y12)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)

* The loop gain must start above one and cross it once, else no margin is printed
let count = length(loop_mag)
let above = loop_mag gt 1
let changes = floor(mean(abs(above[1,count-1] - above[0,count-2]))*(count-1) + 0.5)
let k = floor(mean(above)*count + 0.5)
let crossing = -1
let phase_at = 0
if above[0] > 0.5
  if changes < 1.5
    let frequency_real = real(frequency)
    let upper = ln(loop_mag[k-1])
    let lower = ln(loop_mag[k])
    let share = upper/(upper - lower)
    let crossing = exp(ln(frequency_real[k-1]) + share*(ln(frequency_real[k]) - ln(frequency_real[k-1])))
    let phase_at = loop_phase[k-1] + share*(loop_phase[k] - loop_phase[k-1])
  end
end
let margin = 180 + phase_at
let ugf = crossing/1e6
let low_gain_db = db(loop_mag[0])
if crossing > 0
  echo "phase_margin_{$config}_deg = $&margin"
  echo "ugf_{$config}_mhz = $&ugf"
else
  echo "no unity crossing in the $config configuration"
end
echo "loop_gain_{$config}_db = $&low_gain_db"
