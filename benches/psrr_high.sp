BAZCA channel supply rejection, high range, 7.5 fC every period, sine on VDD through the source impedance
.include circuits/bias.spice
.include circuits/charge_amplifier.spice
.include circuits/second_stage.spice
.include circuits/sample_hold.spice
.include circuits/channel.spice
.include benches/channel_bench.inc
.include benches/patterns/psrr_high.inc

.param ripple_hz=103k ripple_amp=10m   ; set by bazca/psrr.py for each run

* SUPPLY RIPPLE AND SOURCE IMPEDANCE
* The channel's supply pin is vdd_pin. The sine is in series with the ramp of
* channel_bench.inc and starts once the ramp ends.
Vripple supply vdd SIN(0 {ripple_amp} {ripple_hz} 1u)
Rsupply supply supply_l 1
Lsupply supply_l vdd_pin 1n

Xchannel vdd_pin 0 in range rst rst2 shr shs outr outs channel

.save v(outr) v(outs) v(vdd_pin) i(vdd)
.tran 2n {tstop} 0 10n

.control
run
meas tran supply_a avg i(vdd) from=12u
let supply_ua = -1e6 * supply_a
print supply_ua
write psrr_high.raw v(outr) v(outs) v(vdd_pin) i(vdd)
.endc
.end
