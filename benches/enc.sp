Channel noise at OUTS while SHS tracks, high range, for the ENC after CDS
.include circuits/bias.spice
.include circuits/charge_amplifier.spice
.include circuits/second_stage.spice
.include circuits/sample_hold.spice
.include circuits/channel.spice

* SUPPLY AND PHASES
* The transient starts in reset, where every node is defined, and takes the
* levels after a second reset at 2 us. For the noise analysis the series DC
* sources take RST and RST2 low, so every reset switch is off and SHS tracks,
* as in the signal phase.
VDD vdd 0 {vdd}
Vrst rst_drive rst_low PWL(0 {vdd} 150n {vdd} 152n 0 2u 0 2.002u {vdd} 2.15u {vdd} 2.152u 0)
Vrstlow rst_low 0 0
Rrst rst_drive rst 200
Vrst2 rst2_drive rst2_low PWL(0 {vdd} 300n {vdd} 302n 0 2u 0 2.002u {vdd} 2.3u {vdd} 2.302u 0)
Vrst2low rst2_low 0 0
Rrst2 rst2_drive rst2 200
Vrange range_drive 0 {vdd}
Rrange range_drive range 200
Vshr shr_drive 0 0
Rshr shr_drive shr 200
Vshs shs_drive 0 {vdd}
Rshs shs_drive shs 200

* CHANNEL
Xchannel vdd 0 in range rst rst2 shr shs outr outs channel
Coutr outr 0 1p
Couts outs 0 1p

* DETECTOR
* Iq carries no DC current. It is the AC input for the gain and the noise.
Cdet in 0 2p
Iq 0 in dc 0 ac 1

* HELD NODES
* In .noise every switch is off, so the DC level of each held node would be set
* by gate current through paths of 100 Gohm or more. Each held node is tied
* instead through a noiseless inductor to the node that its reset switch ties it
* to, so the operating point is the reset level with every loop closed at DC.
* The bench switches keep these paths open during the transient. The 1 aF across
* each inductor gives the node between switch and inductor a capacitance, without
* which the transient fails to start at some corners.
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15
Vhold hold 0 0
Shin in hold_in hold 0 hold_switch
Lhin hold_in xchannel.vcsa 1e12
Chin hold_in xchannel.vcsa 1a
Shlow xchannel.xcsa.lowcap hold_low hold 0 hold_switch
Lhlow hold_low xchannel.vcsa 1e12
Chlow hold_low xchannel.vcsa 1a
Shcx xchannel.xcsa.compx hold_cx hold 0 hold_switch
Lhcx hold_cx xchannel.vcsa 1e12
Chcx hold_cx xchannel.vcsa 1a
Shref xchannel.xcsa.refg hold_ref hold 0 hold_switch
Lhref hold_ref xchannel.vref1 1e12
Chref hold_ref xchannel.vref1 1a
Shx xchannel.xstage2.x hold_x hold 0 hold_switch
Lhx hold_x xchannel.v2 1e12
Chx hold_x xchannel.v2 1a
Shvr xchannel.xstage2.vr hold_vr hold 0 hold_switch
Lhvr hold_vr xchannel.vref2 1e12
Chvr hold_vr xchannel.vref2 1a

* The 0.1 pA detector leakage enters as the shot noise of a resistor of
* 2kT/(qI) across the IN hold path, which carries no DC current. Its value is
* set for the run temperature in the control section.
Rleak in xchannel.vcsa 1e12

* NOISE CHECKS
* Isolated copies of the leakage resistor and of an rppd resistor show that
* each makes the density it should.
Rleakcheck leak_check 0 1e12
Ileakcheck 0 leak_check dc 0 ac 1
Xrppdcheck rppd_check 0 0 rppd w=0.5u l=20u
Irppdcheck 0 rppd_check dc 0 ac 1

.control
set wr_singlescale
op
setplot new
set results = $curplot
let boltzmann = 1.380649e-23
let charge = 1.602176634e-19
let current = 0.1e-12

* LEAKAGE RESISTOR FOR THIS TEMPERATURE
let kelvin = @rleak[temp] + 273.15
let rshot = 2*boltzmann*kelvin/(charge*current)
alter rleak = rshot
alter rleakcheck = rshot

* RESET LEVELS
tran 0.5n 2.7u 0 2n
let window = (time ge 2.65u)*(time le 2.7u)
let level_vcsa = mean(v(xchannel.vcsa)*window)/mean(window)
let level_v2 = mean(v(xchannel.v2)*window)/mean(window)
settype notype level_vcsa level_v2
set tranplot = $curplot
setplot $results
let level_vcsa = {$tranplot}.level_vcsa
let level_v2 = {$tranplot}.level_v2

* HOLD PATHS CLOSED
* The paths close while the reset switches are still on, and only then do RST
* and RST2 go low, so each operating point starts next to its answer.
let supply = @vdd[dc]
alter vhold dc = 1
op
setplot $results
alter vrstlow dc = -supply
alter vrst2low dc = -supply

* OPERATING POINT AND SWITCH CONDUCTANCES
* enc_probes.inc is written into the run folder by bazca/enc_bench.py from the
* device table in bazca/devices.py, and fills the list $probes. Each probe is
* the sum over the fingers of a device in the extracted charge amplifier.
op
let op_vcsa = v(xchannel.vcsa)
let op_v2 = v(xchannel.v2)
set opplot = $curplot
setplot $results
.include enc_probes.inc
let op_vcsa = {$opplot}.op_vcsa
let op_v2 = {$opplot}.op_v2
settype notype op_vcsa op_v2
let vcsa_error_mv = (op_vcsa - level_vcsa)*1e3
let v2_error_mv = (op_v2 - level_v2)*1e3
echo "vcsa_op_error_mv = $&vcsa_error_mv"
echo "v2_op_error_mv = $&v2_error_mv"
write enc_levels.raw level_vcsa level_v2 op_vcsa op_v2 $probes

* NOISE AND GAIN, 2 PF
* The output pin first, then V2 and the signal hold node for comparison. The
* post script weights every source ahead of the signal half's own devices by
* the CDS transfer 4 sin^2(pi f Ts). The signal half's switch, dummy, follower
* and follower source count twice and flat, once for themselves and once for
* the independent copy in the reset half.
noise v(outs) iq dec 20 10 1e9 1
setplot previous
write enc_noise.raw
noise v(xchannel.v2) iq dec 20 10 1e9 1
setplot previous
write enc_noise_v2.raw
noise v(xchannel.xhold.hs) iq dec 20 10 1e9 1
setplot previous
write enc_noise_hs.raw
ac dec 10 1e3 1e6
write enc_gain.raw v(outs) v(xchannel.v2) v(xchannel.xhold.hs)

* NOISE AND GAIN, 5 PF
alter cdet = 5p
noise v(outs) iq dec 20 10 1e9 1
setplot previous
write enc_noise_5pf.raw
ac dec 10 1e3 1e6
write enc_gain_5pf.raw v(outs)
alter cdet = 2p

* DENSITY CHECKS
noise v(leak_check) ileakcheck lin 2 1e4 2e4
setplot previous
set leakplot = $curplot
noise v(rppd_check) irppdcheck lin 2 1e4 2e4
setplot previous
set rppdplot = $curplot
ac lin 2 1e4 2e4
let rppd_value = mag(v(rppd_check))
set acplot = $curplot
setplot $results
let leak_density = {$leakplot}.onoise_spectrum
let rppd_density = {$rppdplot}.onoise_spectrum
let rppd_value = {$acplot}.rppd_value
let leak_noise_ratio = mean(leak_density)/rshot/sqrt(2*charge*current)
let rppd_noise_ratio = mean(rppd_density)/sqrt(4*boltzmann*kelvin*mean(rppd_value))
echo "leak_noise_ratio = $&leak_noise_ratio"
echo "rppd_noise_ratio = $&rppd_noise_ratio"
write enc_checks.raw leak_noise_ratio rppd_noise_ratio
.endc
.end
