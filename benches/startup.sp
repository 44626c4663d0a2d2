Bias start-up from a fast ramp, a slow ramp and a held zero-current state
.include circuits/bias.spice

* Three copies of the bias run side by side in one transient under uic. Every
* node starts at 0 V, which is the rest state of the two ramp copies, and the
* held copy gets its zero-current state from .ic with VDD already up.

* SUPPLIES
Vfast vdd_fast 0 PWL(0 0 1u {vdd})
Vslow vdd_slow 0 PWL(0 0 1m {vdd})
Vheld vdd_held 0 {vdd}

* BIAS COPIES
Xfast vdd_fast 0 ib_csa_fast ib_st2_fast ib_sh_fast vref1_fast vref2_fast por_fast bias
Xslow vdd_slow 0 ib_csa_slow ib_st2_slow ib_sh_slow vref1_slow vref2_slow por_slow bias
Xheld vdd_held 0 ib_csa_held ib_st2_held ib_sh_held vref1_held vref2_held por_held bias

* LOADS
* Each IB pin sees the diode-connected PMOS of its block, the gates mirrored
* from it and the line. Each VREF sees a hold capacitor through a closed switch.
.subckt bias_load VDD SENSE IB_CSA IB_ST2 IB_SH VREF1 VREF2
XDCSA IB_CSA IB_CSA SENSE VDD sg13_lv_pmos w=20u l=1u ng=2
XDST2 IB_ST2 IB_ST2 VDD VDD sg13_lv_pmos w=10u l=1u
XDSH IB_SH IB_SH VDD VDD sg13_lv_pmos w=10u l=1u
CCSA IB_CSA VDD 1p
CST2 IB_ST2 VDD 0.5p
CSH IB_SH VDD 0.5p
CREF1 VREF1 0 1p
CREF2 VREF2 0 1p
.ends bias_load

Vsense_fast vdd_fast sense_fast 0
Vsense_slow vdd_slow sense_slow 0
Vsense_held vdd_held sense_held 0
Xload_fast vdd_fast sense_fast ib_csa_fast ib_st2_fast ib_sh_fast vref1_fast vref2_fast bias_load
Xload_slow vdd_slow sense_slow ib_csa_slow ib_st2_slow ib_sh_slow vref1_slow vref2_slow bias_load
Xload_held vdd_held sense_held ib_csa_held ib_st2_held ib_sh_held vref1_held vref2_held bias_load

* ZERO-CURRENT STATE
.ic v(xheld.pg)={vdd} v(xheld.ng)=0 v(xheld.nc)=0 v(xheld.nb)=0 v(xheld.su)=0
+ v(vref1_held)=0 v(vref2_held)=0 v(ib_csa_held)={vdd} v(ib_st2_held)={vdd} v(ib_sh_held)={vdd}

.save i(vsense_fast) i(vsense_slow) i(vsense_held) v(vref1_fast) v(vref2_fast)
+ v(vref1_slow) v(vref2_slow) v(vref1_held) v(vref2_held)
+ v(vdd_fast) v(vdd_slow) v(vdd_held) v(por_fast) v(por_slow) v(por_held)
.tran 0.1u 1.02m 0 0.2u uic

.control
run
let window = 20u
let worst = 0

* VDD is valid at 95% of its ramp. Each window ends 20 us after VDD is valid,
* except that the slow one ends 20 us after its ramp, so that its final values
* are taken at the full supply.
compose valid_times values 0.95u 0.95m 0
compose finish_times values 21u 1.02m 20u
let index = 0

foreach copy fast slow held
  let valid = valid_times[index]
  let finish = finish_times[index]
  let index = index + 1

  * Final values are the means over the last 0.5 us of the window
  let tail = (time gt finish - 0.5u) * (time le finish)
  let current_end = mean(i(vsense_$copy) * tail) / mean(tail)
  let ref1_end = mean(v(vref1_$copy) * tail) / mean(tail)
  let ref2_end = mean(v(vref2_$copy) * tail) / mean(tail)

  * Last time in the window at which any output is outside 2%
  let inside = time le finish
  let outside = (abs(i(vsense_$copy) / current_end - 1) gt 0.02) + (abs(v(vref1_$copy) / ref1_end - 1) gt 0.02) + (abs(v(vref2_$copy) / ref2_end - 1) gt 0.02)
  let last = vecmax(time * inside * (outside gt 0))
  let settle = last - valid
  if settle lt 0
    let settle = 0
  end

  * A copy that never starts prints the window length
  if current_end lt 2u
    let settle = window
  end

  let settle_us = settle * 1e6

  * POR falls once, after the bias has started
  let por_high = (v(por_$copy) gt 0.5 * v(vdd_$copy)) * inside
  let por_us = (vecmax(time * por_high) - valid) * 1e6
  echo "por_us_$copy = $&por_us"
  let current_ua = current_end * 1e6
  echo "startup_us_$copy = $&settle_us"
  echo "ib_csa_ua_$copy = $&current_ua"
  if settle_us gt worst
    let worst = settle_us
  end
end

echo "startup_us = $&worst"
.endc
.end
