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
  .include benches/loop_gain.inc
  wrdata loop_{$config}.txt loop_mag loop_phase
end

.endc
.end
