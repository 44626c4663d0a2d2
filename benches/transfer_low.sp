BAZCA channel transfer, low range, 11 charges to 150 fC and two small charges
.include circuits/bias.spice
.include circuits/charge_amplifier.spice
.include circuits/second_stage.spice
.include circuits/sample_hold.spice
.include circuits/channel.spice
.include benches/channel_bench.inc
.include benches/patterns/transfer_low.inc

Xchannel vdd 0 in range rst rst2 shr shs outr outs channel

.save v(outr) v(outs) i(vdd)
.tran 2n {tstop} 0 10n

.control
run
write transfer_low.raw v(outr) v(outs) i(vdd)
.endc
.end
