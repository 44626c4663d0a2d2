BAZCA channel overload and range changes, each followed by full-scale events
.include circuits/bias.spice
.include circuits/charge_amplifier.spice
.include circuits/second_stage.spice
.include circuits/sample_hold.spice
.include circuits/channel.spice
.include benches/patterns/modes.inc

* SUPPLY AND DETECTOR
VDD vdd 0 PWL(0 0 1u {vdd})
Cdet in 0 2p
Ileak in 0 0.1p

Xchannel vdd 0 in range rst rst2 shr shs outr outs channel
Coutr outr 0 1p
Couts outs 0 1p

.save v(outr) v(outs) i(vdd)
.tran 2n {tstop} 0 10n

.control
run
write modes.raw v(outr) v(outs) i(vdd)
.endc
.end
