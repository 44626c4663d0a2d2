Charge amplifier noise at V2 in the high range, for the ENC after CDS
.include circuits/bias.spice
.include circuits/charge_amplifier.spice
.include circuits/second_stage.spice
.include circuits/sample_hold.spice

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

* FRONT END
Xbias vdd 0 ib_csa ib_st2 ib_sh vref1 vref2 por bias
Xcsa vdd 0 in vcsa vref1 rst range ib_csa por charge_amplifier
Xst2 vdd 0 vcsa v2 vref2 rst2 ib_st2 por second_stage
Xsh vdd 0 v2 shr shs outr outs ib_sh sample_hold
Coutr outr 0 1p
Couts outs 0 1p
Cwvcsa vcsa 0 5f
Cwv2 v2 0 5f

* DETECTOR
* Iq carries no DC current. It is the AC input for the gain and the noise.
Cdet in 0 2p
Iq 0 in dc 0 ac 1

* HELD NODES
* In .noise every switch is off, so the DC level of each held node would be set
* by gate current through paths of 100 Gohm or more. Each held node is tied
* instead through a noiseless inductor to the node that its reset switch ties it
* to, so the operating point is the reset level with every loop closed at DC.
* The bench switches keep these paths open during the transient.
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15
Vhold hold 0 0
Shin in hold_in hold 0 hold_switch
Lhin hold_in vcsa 1e12
Shlow xcsa.lowcap hold_low hold 0 hold_switch
Lhlow hold_low in 1e12
Shcx xcsa.compx hold_cx hold 0 hold_switch
Lhcx hold_cx vcsa 1e12
Shref xcsa.refg hold_ref hold 0 hold_switch
Lhref hold_ref vref1 1e12
Shx xst2.x hold_x hold 0 hold_switch
Lhx hold_x v2 1e12
Shvr xst2.vr hold_vr hold 0 hold_switch
Lhvr hold_vr vref2 1e12

* The 0.1 pA detector leakage enters as the shot noise of a resistor of
* 2kT/(qI) across the IN hold path, which carries no DC current. Its value is
* set for the run temperature in the control section.
Rleak in vcsa 1e12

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
let level_vcsa = mean(v(vcsa)*window)/mean(window)
let level_v2 = mean(v(v2)*window)/mean(window)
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

* OPERATING POINT AND PATH RESISTANCES
op
let op_vcsa = v(vcsa)
let op_v2 = v(v2)
set opplot = $curplot
setplot $results
let op_vcsa = {$opplot}.op_vcsa
let op_v2 = {$opplot}.op_v2
settype notype op_vcsa op_v2
let vcsa_error_mv = (op_vcsa - level_vcsa)*1e3
let v2_error_mv = (op_v2 - level_v2)*1e3
let g_srst = @n.xcsa.xsrst.nsg13_lv_nmos[gds]
let g_srange = @n.xcsa.xsrange.nsg13_lv_nmos[gds]
let g_srr = @n.xcsa.xsrr.nsg13_lv_nmos[gds]
let g_sref = @n.xcsa.xsref.nsg13_lv_nmos[gds]
let g_scr = @n.xcsa.xscr.nsg13_lv_nmos[gds]
let g_scs = @n.xcsa.xscs.nsg13_lv_nmos[gds]
let g_st2 = @n.xst2.xsr.nsg13_lv_nmos[gds] + @n.xst2.xsrp.nsg13_lv_pmos[gds]
let g_vr = @n.xst2.xsv.nsg13_lv_nmos[gds] + @n.xst2.xsvp.nsg13_lv_pmos[gds]
let path_in_gohm = 1e-9/(g_srst + g_srange + g_srr)
let path_ref_gohm = 1e-9/g_sref
let path_low_gohm = 1e-9/(g_srange + g_srr)
let path_cx_gohm = 1e-9/(g_scr + g_scs)
let path_x_gohm = 1e-9/g_st2
let path_vr_gohm = 1e-9/g_vr
let gate_in_pa = @n.xcsa.xmp1.nsg13_lv_pmos[ige]*1e12
let gate_ref_pa = @n.xcsa.xmp2.nsg13_lv_pmos[ige]*1e12
echo "vcsa_op_error_mv = $&vcsa_error_mv"
echo "v2_op_error_mv = $&v2_error_mv"
echo "path_in_gohm = $&path_in_gohm"
echo "path_ref_gohm = $&path_ref_gohm"
echo "path_lowcap_gohm = $&path_low_gohm"
echo "path_compx_gohm = $&path_cx_gohm"
echo "path_x_gohm = $&path_x_gohm"
echo "path_vr_gohm = $&path_vr_gohm"
echo "gate_in_pa = $&gate_in_pa"
echo "gate_ref_pa = $&gate_ref_pa"
write enc_levels.raw level_vcsa level_v2 op_vcsa op_v2 path_in_gohm path_ref_gohm path_low_gohm path_cx_gohm path_x_gohm path_vr_gohm

* NOISE AND GAIN, 2 PF
noise v(v2) iq dec 20 10 1e9 1
setplot previous
write enc_noise.raw onoise_spectrum onoise_n.xcsa.xsrst.nsg13_lv_nmos onoise_n.xcsa.xsrange.nsg13_lv_nmos onoise_n.xcsa.xsrr.nsg13_lv_nmos onoise_n.xcsa.xsref.nsg13_lv_nmos onoise_n.xcsa.xscr.nsg13_lv_nmos onoise_n.xcsa.xscs.nsg13_lv_nmos onoise_n.xst2.xsr.nsg13_lv_nmos onoise_n.xst2.xsrp.nsg13_lv_pmos onoise_n.xst2.xsv.nsg13_lv_nmos onoise_n.xst2.xsvp.nsg13_lv_pmos onoise_rleak onoise_n.xcsa.xmp1.nsg13_lv_pmos onoise_n.xcsa.xmp2.nsg13_lv_pmos onoise_n.xcsa.xmn1.nsg13_lv_nmos onoise_n.xcsa.xmn2.nsg13_lv_nmos
ac dec 10 1e3 1e6
write enc_gain.raw v(v2)

* NOISE AND GAIN, 5 PF
alter cdet = 5p
noise v(v2) iq dec 20 10 1e9 1
setplot previous
write enc_noise_5pf.raw onoise_spectrum
ac dec 10 1e3 1e6
write enc_gain_5pf.raw v(v2)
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
