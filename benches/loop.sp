Charge amplifier loop gain in the high range, the low range and the reset configuration
.include circuits/bias.spice
.include circuits/charge_amplifier.spice
.include circuits/second_stage.spice

* SUPPLY AND PHASES
VDD vdd 0 {vdd}
Vrst rst_drive 0 0
Rrst rst_drive rst 200
Vrst2 rst2_drive 0 0
Rrst2 rst2_drive rst2 200
Vrange range_drive 0 {vdd}
Rrange range_drive range 200

* FRONT END
Xbias vdd 0 ib_csa ib_st2 ib_sh vref1 vref2 por bias
Xcsa vdd 0 in vcsa vref1 rst range ib_csa por charge_amplifier
Xst2 vdd 0 vcsa v2 vref2 rst2 ib_st2 por second_stage
Xshload ib_sh ib_sh vdd vdd sg13_lv_pmos w=10u l=1u
Cdet in 0 2p
Cwvcsa vcsa 0 5f
Cwv2 v2 0 5f

* HELD NODES
* With the reset switches off, every held node is tied at DC through a
* noiseless inductor to the node it follows in reset. Above a few hertz the
* inductors are open, so the loop is that of the signal phase.
Lhin in vcsa 1e12
Lhref xcsa.refg vref1 1e12
Lhlow xcsa.lowcap in 1e12
Lhcx xcsa.compx vcsa 1e12
Lhx xst2.x v2 1e12
Lhvr xst2.vr vref2 1e12

* TEST CURRENTS
* The loop closes inside the block, so it is found from the port admittances at
* IN and VCSA. The amplifier is the non-reciprocal part Y21 - Y12, and the loop
* gain is that part times Z12 of the rest, which equals Z11 with the amplifier
* dead over Z11 with it alive, less one.
Iin 0 in dc 0 ac 0
Iout 0 vcsa dc 0 ac 0

.control
set wr_singlescale
let supply = @vdd[dc]

* Each configuration takes two AC runs, one test current at a time. The loop
* gain must start above one and cross it once, else no margin is printed. The
* reset configuration runs first, with every switch closed, so the others start
* from its solution. A failed operating point would fall back to a transient
* that the inductors never let settle.

* RESET
alter vrange dc = supply
alter vrst dc = supply
alter vrst2 dc = supply
alter iin acmag = 1
alter iout acmag = 0
ac dec 40 1e3 1e9
let z11 = v(in)
let z21 = v(vcsa)
set firstplot = $curplot
alter iin acmag = 0
alter iout acmag = 1
ac dec 40 1e3 1e9
let z12 = v(in)
let z22 = v(vcsa)
let z11 = {$firstplot}.z11
let z21 = {$firstplot}.z21
let det = z11*z22 - z12*z21
let y11 = z22/det
let y12 = -z12/det
let y21 = -z21/det
let y22 = z11/det
let loop = (y21 - y12)*(-y12)/(y11*y22 - y12*y12)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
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
  echo "phase_margin_reset_deg = $&margin"
  echo "ugf_reset_mhz = $&ugf"
else
  echo "no unity crossing in the reset configuration"
end
echo "loop_gain_reset_db = $&low_gain_db"
wrdata loop_reset.txt loop_mag loop_phase

* HIGH
alter vrange dc = supply
alter vrst dc = 0
alter vrst2 dc = 0
alter iin acmag = 1
alter iout acmag = 0
ac dec 40 1e3 1e9
let z11 = v(in)
let z21 = v(vcsa)
set firstplot = $curplot
alter iin acmag = 0
alter iout acmag = 1
ac dec 40 1e3 1e9
let z12 = v(in)
let z22 = v(vcsa)
let z11 = {$firstplot}.z11
let z21 = {$firstplot}.z21
let det = z11*z22 - z12*z21
let y11 = z22/det
let y12 = -z12/det
let y21 = -z21/det
let y22 = z11/det
let loop = (y21 - y12)*(-y12)/(y11*y22 - y12*y12)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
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
  echo "phase_margin_high_deg = $&margin"
  echo "ugf_high_mhz = $&ugf"
else
  echo "no unity crossing in the high configuration"
end
echo "loop_gain_high_db = $&low_gain_db"
wrdata loop_high.txt loop_mag loop_phase

* LOW
alter vrange dc = 0
alter vrst dc = 0
alter vrst2 dc = 0
alter iin acmag = 1
alter iout acmag = 0
ac dec 40 1e3 1e9
let z11 = v(in)
let z21 = v(vcsa)
set firstplot = $curplot
alter iin acmag = 0
alter iout acmag = 1
ac dec 40 1e3 1e9
let z12 = v(in)
let z22 = v(vcsa)
let z11 = {$firstplot}.z11
let z21 = {$firstplot}.z21
let det = z11*z22 - z12*z21
let y11 = z22/det
let y12 = -z12/det
let y21 = -z21/det
let y22 = z11/det
let loop = (y21 - y12)*(-y12)/(y11*y22 - y12*y12)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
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
  echo "phase_margin_low_deg = $&margin"
  echo "ugf_low_mhz = $&ugf"
else
  echo "no unity crossing in the low configuration"
end
echo "loop_gain_low_db = $&low_gain_db"
wrdata loop_low.txt loop_mag loop_phase

.endc
.end
