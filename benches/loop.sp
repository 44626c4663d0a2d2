Charge amplifier loop gain in reset, the high range, the low range and the low range at full-scale output
.include circuits/bias.spice
.include circuits/charge_amplifier.spice
.include circuits/second_stage.spice
.include circuits/sample_hold.spice
.include circuits/channel.spice

* SUPPLY AND PHASES
VDD vdd 0 {vdd}
Vrst rst_drive 0 0
Rrst rst_drive rst 200
Vrst2 rst2_drive 0 0
Rrst2 rst2_drive rst2 200
Vrange range_drive 0 {vdd}
Rrange range_drive range 200
Vshr shr_drive 0 {vdd}
Rshr shr_drive shr 200
Vshs shs_drive 0 {vdd}
Rshs shs_drive shs 200

* CHANNEL
Xchannel vdd 0 in range rst rst2 shr shs outr outs channel
Cdet in 0 2p
Coutr outr 0 1p
Couts outs 0 1p

* HELD NODES
* With the reset switches off, every held node is tied at DC through a
* noiseless inductor to the node it follows in reset. Above a few hertz the
* inductors are open, so the loop is that of the signal phase. Vfull in the IN
* path sets the CSA output above its reset level by the full-scale swing.
Lhin in hold_in 1e12
Vfull xchannel.vcsa hold_in 0
Lhref xchannel.xcsa.refg xchannel.vref1 1e12
Lhlow xchannel.xcsa.lowcap xchannel.vcsa 1e12
Lhcx xchannel.xcsa.compx xchannel.vcsa 1e12
Lhx xchannel.xstage2.x xchannel.v2 1e12
Lhvr xchannel.xstage2.vr xchannel.vref2 1e12

* TEST CURRENTS
* The loop closes inside the block, so it is found from the port admittances at
* IN and VCSA. The amplifier is the non-reciprocal part Y21 - Y12, and the loop
* gain is that part times Z12 of the rest, which equals Z11 with the amplifier
* dead over Z11 with it alive, less one.
Iin 0 in dc 0 ac 0
Iout 0 xchannel.vcsa dc 0 ac 0

.control
set wr_singlescale
let supply = @vdd[dc]

* CONFIGURATIONS
* The reset configuration runs first, with every switch closed, so the others
* start from its solution. A failed operating point would fall back to a
* transient that the inductors never let settle.
compose range_levels values 1 1 0 0
compose reset_levels values 1 0 0 0
compose output_offsets values 0 0 0 0.15
let index = 0

foreach config reset high low low_full_scale
  let range_level = range_levels[index]*supply
  let reset_level = reset_levels[index]*supply
  let offset = output_offsets[index]
  let index = index + 1
  alter vrange dc = range_level
  alter vrst dc = reset_level
  alter vrst2 dc = reset_level
  alter vfull dc = offset

  * Two AC runs, one test current at a time
  alter iin acmag = 1
  alter iout acmag = 0
  ac dec 40 1e3 1e9
  let z11 = v(in)
  let z21 = v(xchannel.vcsa)
  set firstplot = $curplot
  alter iin acmag = 0
  alter iout acmag = 1
  ac dec 40 1e3 1e9
  let z12 = v(in)
  let z22 = v(xchannel.vcsa)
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
  wrdata loop_{$config}.txt loop_mag loop_phase
end

.endc
.end
