Channel blocks in place, each loaded by the next, for the parameters of the channel model
.include circuits/bias.spice
.include circuits/charge_amplifier.spice
.include circuits/second_stage.spice
.include circuits/sample_hold.spice
.include circuits/channel.spice

* SUPPLY AND PHASES
* Every run is small-signal in the signal phase: RST and RST2 low, SHS tracking,
* SHR holding. The reset configuration is solved first so that the others start
* next to their answer.
VDD vdd 0 {vdd}
Vrst rst_drive 0 0
Rrst rst_drive rst 200
Vrst2 rst2_drive 0 0
Rrst2 rst2_drive rst2 200
Vrange range_drive 0 {vdd}
Rrange range_drive range 200
Vshr shr_drive 0 0
Rshr shr_drive shr 200
Vshs shs_drive 0 {vdd}
Rshs shs_drive shs 200

* CHANNEL
Xchannel vdd 0 in range rst rst2 shr shs outr outs channel
Cdet in 0 2p
Coutr outr 0 1p
Couts outs 0 1p

* HELD NODES
* Each held node is tied at DC through a noiseless inductor to the node that its
* reset switch ties it to, as in the enc bench. Vlevel1 sets the CSA output
* above its reset level and Vlevel2 sets V2 away from its own, so the gains are
* taken over the output swing.
Lhin in hold_in 1e12
Vlevel1 xchannel.vcsa hold_in 0
Lhref xchannel.xcsa.refg xchannel.vref1 1e12
Lhlow xchannel.xcsa.lowcap xchannel.vcsa 1e12
Lhcx xchannel.xcsa.compx xchannel.vcsa 1e12
Lhx xchannel.xstage2.x hold_x 1e12
Vlevel2 xchannel.v2 hold_x 0
Lhvr xchannel.xstage2.vr xchannel.vref2 1e12

* The enc bench's leakage resistor, across the IN hold path only, so that every
* noise group of the device table is found. The model takes the leakage noise
* from its equation instead.
Rleak in hold_in 1e12

* TEST CURRENTS
* Iq is the detector charge. Iout, Ix and Inout give the port impedances of the
* two loops, and the rest put charge on each held node.
Iq 0 in dc 0 ac 0
Iout 0 xchannel.vcsa dc 0 ac 0
Ix 0 xchannel.xstage2.x dc 0 ac 0
Inout 0 xchannel.xstage2.nout dc 0 ac 0
Iref 0 xchannel.xcsa.refg dc 0 ac 0
Ilow 0 xchannel.xcsa.lowcap dc 0 ac 0
Icx 0 xchannel.xcsa.compx dc 0 ac 0
Ivr 0 xchannel.xstage2.vr dc 0 ac 0
Ihr 0 xchannel.xhold.hr dc 0 ac 0

.control
set wr_singlescale
* Vectors made before the first analysis stay visible from every later plot.
* Parameters go to model_parameters.txt, apart from the simulator's messages.
let supply = @vdd[dc]
let omega = 2*pi*1e4

* RESET CONFIGURATION
alter vrst dc = supply
alter vrst2 dc = supply
op
alter vrst dc = 0
alter vrst2 dc = 0
op
let reset_vcsa = v(xchannel.vcsa)
let reset_v2 = v(xchannel.v2)
let reset_outs = v(outs)
echo "reset vcsa = $&reset_vcsa" >> model_parameters.txt
echo "reset v2 = $&reset_v2" >> model_parameters.txt
echo "reset outs = $&reset_outs" >> model_parameters.txt

* CSA OVER ITS SWING
* At each level the loop gain comes from the port impedances at IN and VCSA at
* 10 kHz, as in the loop bench, and the closed-loop charge gain from Z21. The
* level is the CSA output above its reset level.
foreach range 1 0
  alter vrange dc = $range*supply
  foreach level 0 0.042 0.084 0.126 0.168
    alter vlevel1 dc = $level
    alter iq acmag = 1
    alter iout acmag = 0
    ac lin 1 1e4 1e4
    let z11 = v(in)
    let z21 = v(xchannel.vcsa)
    set firstplot = $curplot
    alter iq acmag = 0
    alter iout acmag = 1
    ac lin 1 1e4 1e4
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
    let loop_re = real(loop)
    let loop_im = imag(loop)
    let charge_gain = mag(z21)*omega
    echo "csa $range $level gain = $&charge_gain" >> model_parameters.txt
    echo "csa $range $level loop_re = $&loop_re" >> model_parameters.txt
    echo "csa $range $level loop_im = $&loop_im" >> model_parameters.txt
  end
end
alter vrange dc = supply
alter vlevel1 dc = 0
alter iout acmag = 0

* SECOND STAGE AND FOLLOWER OVER THE V2 SWING
* The loop of the second stage closes from NOUT through C2 to X. Its gain and the
* follower slope are taken from the detector charge, with the CSA at its reset
* level. The level is V2 against its reset level.
foreach level 0 -0.09 -0.18 -0.27 -0.36
  alter vlevel2 dc = $level
  alter iq acmag = 1
  ac lin 1 1e4 1e4
  let stage_gain = mag(v(xchannel.v2)/v(xchannel.vcsa))
  let follower_gain = mag(v(outs)/v(xchannel.v2))
  echo "stage2 $level gain = $&stage_gain" >> model_parameters.txt
  echo "stage2 $level follower = $&follower_gain" >> model_parameters.txt
  alter iq acmag = 0
  alter ix acmag = 1
  ac lin 1 1e4 1e4
  let z11 = v(xchannel.xstage2.x)
  let z21 = v(xchannel.xstage2.nout)
  set firstplot = $curplot
  alter ix acmag = 0
  alter inout acmag = 1
  ac lin 1 1e4 1e4
  let z12 = v(xchannel.xstage2.x)
  let z22 = v(xchannel.xstage2.nout)
  let z11 = {$firstplot}.z11
  let z21 = {$firstplot}.z21
  alter inout acmag = 0
  let det = z11*z22 - z12*z21
  let y11 = z22/det
  let y12 = -z12/det
  let y21 = -z21/det
  let y22 = z11/det
  let loop = (y21 - y12)*(-y12)/(y11*y22 - y12*y12)
  let loop_re = real(loop)
  let loop_im = imag(loop)
  echo "stage2 $level loop_re = $&loop_re" >> model_parameters.txt
  echo "stage2 $level loop_im = $&loop_im" >> model_parameters.txt
end
alter vlevel2 dc = 0

* CHARGE ON EACH HELD NODE
* Volts at OUTS for each coulomb put on the node, and the hold capacitance of
* the reset half from its own node voltage.
foreach node iq iref ilow icx ivr
  alter $node acmag = 1
  ac lin 1 1e4 1e4
  let pin_gain = mag(v(outs))*omega
  echo "held $node gain = $&pin_gain" >> model_parameters.txt
  alter $node acmag = 0
end
alter ihr acmag = 1
ac lin 1 1e4 1e4
let hold_capacitance = 1/(mag(v(xchannel.xhold.hr))*omega)
echo "hold capacitance = $&hold_capacitance" >> model_parameters.txt
alter ihr acmag = 0

* TRANSFERS AND NOISE
* The CSA output is taken at three detector capacitances so that the model can
* part series from parallel noise. The per-device spectra of the second stage
* come from V2 and those of the hold and the followers from OUTS.
alter iq acmag = 1
ac dec 20 10 1e9
write model_ac.raw v(xchannel.vcsa) v(xchannel.v2) v(xchannel.xhold.hs) v(outs)
noise v(xchannel.vcsa) iq dec 20 10 1e9 1
setplot previous
write model_noise_vcsa_2p.raw
noise v(xchannel.v2) iq dec 20 10 1e9 1
setplot previous
write model_noise_v2.raw
noise v(outs) iq dec 20 10 1e9 1
setplot previous
write model_noise_outs.raw
alter cdet = 0.5p
ac dec 20 10 1e9
write model_ac_0p5.raw v(xchannel.vcsa)
noise v(xchannel.vcsa) iq dec 20 10 1e9 1
setplot previous
write model_noise_vcsa_0p5.raw
alter cdet = 10p
ac dec 20 10 1e9
write model_ac_10p.raw v(xchannel.vcsa)
noise v(xchannel.vcsa) iq dec 20 10 1e9 1
setplot previous
write model_noise_vcsa_10p.raw
alter cdet = 2p
.endc
.end
