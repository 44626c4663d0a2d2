BAZCA channel, 100 seeded events at 500 kS/s, high range
.include circuits/bias.spice
.include circuits/charge_amplifier.spice
.include circuits/second_stage.spice
.include circuits/sample_hold.spice
.include circuits/channel.spice
.include benches/channel_bench.inc
.include benches/patterns/events_high.inc

Xchannel vdd 0 in range rst rst2 shr shs outr outs channel

* CSA output for the spread of its level after RST opens
.save v(outr) v(outs) i(vdd) v(xchannel.vcsa)
.tran 2n {tstop} 0 10n

.control
run
write events.raw v(outr) v(outs) i(vdd) v(xchannel.vcsa)
.endc
.end
