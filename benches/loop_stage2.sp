Second stage loop gain, signal phase, signal hold tracking
.include circuits/bias.spice
.include circuits/charge_amplifier.spice
.include circuits/second_stage.spice
.include circuits/sample_hold.spice

* The loop closes inside second_stage (NOUT, C2, X, input pair), so it cannot
* be cut at a pin. The bench opens it at X instead: a copy of C2 driven from
* X - NOUT + vinj cancels the charge that C2 carries from NOUT and puts vinj in
* its place, and the return ratio is -NOUT/vinj. The copy must keep the
* geometry of C2. The large inductors give X and the held reference (VR) their
* reset levels at DC and are open in AC.
* The charge amplifier is held in reset, because its floating input leaves the
* operating point without a solution otherwise. Its output impedance is far
* below that of Cc at the crossing in either phase.

* SUPPLY AND DETECTOR
VDD vdd 0 {vdd}
Cdet in 0 2p

* PHASE PINS
Vrst rst_src 0 {vdd}
Rrst rst_src rst 200
Vrange range_src 0 {vdd}
Rrange range_src range 200
Vrst2 rst2_src 0 0
Rrst2 rst2_src rst2 200
Vshr shr_src 0 0
Rshr shr_src shr 200
Vshs shs_src 0 {vdd}
Rshs shs_src shs 200

* CHANNEL BLOCKS
Xbias vdd 0 ib_csa ib_st2 ib_sh vref1 vref2 por bias
Xcsa vdd 0 in vcsa vref1 rst range ib_csa por charge_amplifier
Xstage2 vdd 0 vcsa v2 vref2 rst2 ib_st2 por second_stage
Xhold vdd 0 v2 shr shs outr outs ib_sh sample_hold
Coutr outr 0 1p
Couts outs 0 1p

* DC LEVELS OF THE HELD NODES
Lx xstage2.x xstage2.nout 1e12
Lvr xstage2.vr vref2 1e12

* LOOP OPENING AT X
XCR1 xstage2.x replica cap_cmim w=1.14u l=27.08u
XCR2 xstage2.x replica cap_cmim w=1.14u l=27.08u
XCR3 xstage2.x replica cap_cmim w=1.14u l=27.08u
XCR4 xstage2.x replica cap_cmim w=1.14u l=27.08u
Ereplica replica 0 vol='v(xstage2.x) - v(xstage2.nout) + v(inj)'
Vinj inj 0 dc 0 ac 1

.control
op
let v2_dc = v(v2)
let offset_mv = (v(v2) - v(vref2)) * 1e3
echo "v2_dc = $&v2_dc"
echo "v2_offset_mv = $&offset_mv"
set dc_ok = 1
if abs(offset_mv) gt 50
  set dc_ok = 0
  echo "loop_stage2: V2 is $&offset_mv mV from VREF2 at DC, loop not measured"
end

ac dec 40 1k 1g
let loop = -v(xstage2.nout) / v(inj)
let gain = mag(loop)
let phase = cph(loop) * 180 / pi
let n = length(gain)

* First downward unity crossing
let k = -1
let i = 1
while i < n
  if gain[i-1] ge 1 and gain[i] lt 1 and k lt 0
    let k = i
  end
  let i = i + 1
end

* A broken operating point or a loop without a crossing prints no figure
let valid = $dc_ok
if k lt 1
  let valid = 0
  echo "loop_stage2: no unity-gain crossing between 1 kHz and 1 GHz"
end

if valid gt 0
  let low = k - 1
  let f_low = frequency[low]
  let f_high = frequency[k]
  let g_low = gain[low]
  let g_high = gain[k]
  let p_low = phase[low]
  let p_high = phase[k]
  let share = ln(g_low) / (ln(g_low) - ln(g_high))
  let ugf = real(f_low * exp(share * ln(f_high / f_low)))
  let phase_u = real(p_low + share * (p_high - p_low))
  let phase_margin_deg = 180 + phase_u
  let ugf_mhz = ugf / 1e6
  let pole_ns = 1e9 / (2 * pi * ugf)
  let dc_gain_db = 20 * log10(gain[0])
  echo "loop_gain_1khz_db = $&dc_gain_db"
  echo "ugf_mhz = $&ugf_mhz"
  echo "pole_ns = $&pole_ns"
  echo "phase_margin_deg = $&phase_margin_deg"
end
.endc
.end
