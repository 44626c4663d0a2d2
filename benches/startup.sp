Bias start-up and channel ready time from a fast ramp, a slow ramp and a held zero-current state
.include circuits/bias.spice
.include circuits/charge_amplifier.spice
.include circuits/second_stage.spice
.include circuits/sample_hold.spice

* Three copies of the channel run side by side in one transient under uic. Every
* node starts at 0 V, which is the rest state of the two ramp copies, and the
* held copy gets its zero-current state from .ic with VDD already up.

* CHANNEL WITH A SUPPLY SENSE PER BLOCK
* The blocks and wire loads of circuits/channel.spice, each block on its own
* supply pin and the IB_CSA line sensed. The phases hold the power-up reset.
.subckt sensed_channel VDD VSS IN
Vsense_bias VDD vdd_bias 0
Vsense_csa VDD vdd_csa 0
Vsense_stage2 VDD vdd_stage2 0
Vsense_hold VDD vdd_hold 0
Vsense_line ib_csa_in ib_csa 0
Xbias vdd_bias VSS ib_csa ib_st2 ib_sh vref1 vref2 por bias
Xcsa vdd_csa VSS IN vcsa vref1 VDD VDD ib_csa_in por charge_amplifier
Xstage2 vdd_stage2 VSS vcsa v2 vref2 VDD ib_st2 por second_stage
Xhold vdd_hold VSS v2 VDD VDD outr outs ib_sh sample_hold
Coutr outr VSS 1p
Couts outs VSS 1p
Cw_vcsa vcsa VSS 5f          ; wire load, CSA to second stage
Cw_v2 v2 VSS 5f              ; wire load, second stage to sample-and-hold
Cw_vref1 vref1 VSS 10f       ; wire load, bias to CSA
Cw_vref2 vref2 VSS 10f       ; wire load, bias to second stage
Cw_ib_csa ib_csa VSS 10f     ; wire load
Cw_ib_st2 ib_st2 VSS 10f     ; wire load
Cw_ib_sh ib_sh VSS 10f       ; wire load
.ends sensed_channel

* SUPPLIES
Vfast vdd_fast 0 PWL(0 0 1u {vdd})
Vslow vdd_slow 0 PWL(0 0 1m {vdd})
Vheld vdd_held 0 {vdd}

* CHANNEL COPIES
Xfast vdd_fast 0 in_fast sensed_channel
Xslow vdd_slow 0 in_slow sensed_channel
Xheld vdd_held 0 in_held sensed_channel
Cdet_fast in_fast 0 2p
Cdet_slow in_slow 0 2p
Cdet_held in_held 0 2p

* ZERO-CURRENT STATE
.ic v(xheld.xbias.pg)={vdd} v(xheld.xbias.ng)=0 v(xheld.xbias.nc)=0 v(xheld.xbias.nb)=0 v(xheld.xbias.su)=0
+ v(xheld.vref1)=0 v(xheld.vref2)=0 v(xheld.ib_csa)={vdd} v(xheld.ib_st2)={vdd} v(xheld.ib_sh)={vdd}

.save v(vdd_fast) v(vdd_slow) v(vdd_held)
+ i(v.xfast.vsense_line) i(v.xslow.vsense_line) i(v.xheld.vsense_line)
+ i(v.xfast.vsense_bias) i(v.xfast.vsense_csa) i(v.xfast.vsense_stage2) i(v.xfast.vsense_hold)
+ i(v.xslow.vsense_bias) i(v.xslow.vsense_csa) i(v.xslow.vsense_stage2) i(v.xslow.vsense_hold)
+ i(v.xheld.vsense_bias) i(v.xheld.vsense_csa) i(v.xheld.vsense_stage2) i(v.xheld.vsense_hold)
+ v(xfast.vref1) v(xfast.vref2) v(xslow.vref1) v(xslow.vref2) v(xheld.vref1) v(xheld.vref2)
+ v(xfast.por) v(xslow.por) v(xheld.por)
.tran 0.1u 1.02m 0 0.2u uic

.control
run
let window = 100u
let worst = 0
let worst_ready = 0

* VDD is valid at 95% of its ramp. Each window ends 100 us after VDD is valid,
* ten times the ready limit, so that a slow tail of a bias filter is still
* inside it; the slow one ends 20 us after its ramp, so that its final values
* are taken at the full supply.
compose valid_times values 0.95u 0.95m 0
compose finish_times values 101u 1.02m 100u
let index = 0

foreach copy fast slow held
  let valid = valid_times[index]
  let finish = finish_times[index]
  let index = index + 1
  let inside = time le finish

  * Final values are the means over the last 0.5 us of the window
  let tail = (time gt finish - 0.5u) * (time le finish)
  let line_end = mean(i(v.x{$copy}.vsense_line) * tail) / mean(tail)
  let bias_end = mean(i(v.x{$copy}.vsense_bias) * tail) / mean(tail)
  let csa_end = mean(i(v.x{$copy}.vsense_csa) * tail) / mean(tail)
  let stage2_end = mean(i(v.x{$copy}.vsense_stage2) * tail) / mean(tail)
  let hold_end = mean(i(v.x{$copy}.vsense_hold) * tail) / mean(tail)
  let ref1_end = mean(v(x{$copy}.vref1) * tail) / mean(tail)
  let ref2_end = mean(v(x{$copy}.vref2) * tail) / mean(tail)

  * Bias start-up: last time at which the IB_CSA line or a reference is outside 2%
  let outside = (abs(i(v.x{$copy}.vsense_line) / line_end - 1) gt 0.02) + (abs(v(x{$copy}.vref1) / ref1_end - 1) gt 0.02) + (abs(v(x{$copy}.vref2) / ref2_end - 1) gt 0.02)
  let last = vecmax(time * inside * (outside gt 0))
  let settle = last - valid
  if settle lt 0
    let settle = 0
  end

  * Ready: last time at which any block supply current is outside 2%
  let blocks = (abs(i(v.x{$copy}.vsense_bias) / bias_end - 1) gt 0.02) + (abs(i(v.x{$copy}.vsense_csa) / csa_end - 1) gt 0.02) + (abs(i(v.x{$copy}.vsense_stage2) / stage2_end - 1) gt 0.02) + (abs(i(v.x{$copy}.vsense_hold) / hold_end - 1) gt 0.02)
  let last_ready = vecmax(time * inside * ((outside + blocks) gt 0))
  let ready = last_ready - valid
  if ready lt 0
    let ready = 0
  end

  * A copy that never starts prints the window length
  if line_end lt 2u
    let settle = window
    let ready = window
  end

  let settle_us = settle * 1e6
  let ready_us = ready * 1e6

  * POR falls once, after the bias has started
  let por_high = (v(x{$copy}.por) gt 0.5 * v(vdd_$copy)) * inside
  let por_us = (vecmax(time * por_high) - valid) * 1e6
  let bias_ua = bias_end * 1e6
  let csa_ua = csa_end * 1e6
  let stage2_ua = stage2_end * 1e6
  let hold_ua = hold_end * 1e6
  echo "por_us_$copy = $&por_us"
  echo "startup_us_$copy = $&settle_us"
  echo "ready_us_$copy = $&ready_us"
  echo "supply_bias_ua_$copy = $&bias_ua"
  echo "supply_csa_ua_$copy = $&csa_ua"
  echo "supply_stage2_ua_$copy = $&stage2_ua"
  echo "supply_hold_ua_$copy = $&hold_ua"
  if settle_us gt worst
    let worst = settle_us
  end
  if ready_us gt worst_ready
    let worst_ready = ready_us
  end
end

echo "startup_us = $&worst"
echo "ready_us = $&worst_ready"
.endc
.end
