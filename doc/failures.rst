Design failures
===============

Each failure met while building the channel, with its cause and its fix. Figures up to the
layout section are from schematic runs of the block benches or of ``signoff sim`` at the corner named.

Bias
----

- **Start-up held partly on at ss_cold.** The start-up sense device could not pull its node low,
  so the start-up device kept feeding the loop. Cause: a sense device too weak for its pull-up.
  Fix: a longer sense device and a weaker pull-up, which also cut the pull-up's standing
  current from 0.5 uA to about 0.1 uA.
- **IB_CSA 11 to 14% low at ss_cold.** Long NMOS in weak inversion lose about 4% of current per
  50 mV less Vds, and the outputs sat at 0.13 V against 0.30 V on the reference device. Fix: a
  cascode bias made from a copy of the reference device, so every output sits at the same Vds.
- **Core current spread of -36% to +54% over the corners.** The pair's Vds differed and moved
  with VDD. Fix: a cascode on the large device, which brings the spread to -26% to +38%. About
  -23% to +31% is the spread of a constant-gm bias itself.
- **Large device below saturation at ff_hot.** The new cascode left it 20 mV short. Fix: the
  cascode made four times wider (37 mV of margin).
- **VREF2 above its window at ss_cold.** A least-squares fit over the corners put it at 0.564 V.
  Fix: the VDD share is fixed and the PTAT share is fitted exactly at ss_cold and ss_hot.
- **Outputs too slow on a 1 ms supply ramp.** Every output must be within 2% once VDD is within
  5% of its final value, which a VDD/3 divider for VREF1 and a 0.32 V/V share for VREF2 break.
  Fix: VDD shares held to 8% (VREF1) and 18% (VREF2).
- **Channel ready time of 10.1 us at ss_cold.** The blocks settle about 2.3 us after POR
  falls, and POR fell 7.8 us after VDD was valid. Fix: the POR capacitor cut from 0.7 pF to
  0.6 pF, so POR falls 2.2 to 6.8 us after VDD and the ready time is 5.5 to 8.8 us
  (startup bench, held supply, ff_hot and ss_cold).

Charge amplifier
----------------

- **Internal node shorted to the RANGE pin.** A node named ``range`` inside the block is the
  same net as the pin, because SPICE names are not case-sensitive. Fix: renamed.
- **Mirror currents 30% off.** Finger widths of the mirror devices differed. Fix: unit fingers
  throughout.
- **Cascode branch at 38 uA instead of 15 uA.** The branch current is the small difference of a
  sink and a pair device. Fix: the sink diode is held at the fold-node Vds by a cascode replica.
- **Gain 9% low.** A single folded cascode reaches a DC gain of only about 500 with this kit's
  NMOS (gm/gds of 20 to 40 at 0.2 V). Fix: a PMOS common-source output stage with Miller
  compensation, which brings the loop-gain error to about 0.2%.
- **Reset configuration at 49 degrees.** Fix: a larger Miller nulling resistor and the extra
  compensation capacitor switched in during RST.
- **Release step 20 mV larger than needed.** The RST compensation switch kicked VOUT while the
  reset switch still conducted. Fix: a delayed copy of RST with a slow falling edge.
- **Reset margin cut to 57 degrees by a larger top mirror.** Fix: reverted.
- **40 pA into IN from the MOS dummy of the reset switch.** Its gate current drifted IN. Fix: a
  2.9 fF MIM capacitor driven from the RST complement in place of the dummy.
- **ENC of 693 e- at ss_hot.** The top-mirror input node sat too low and a branch cascode
  collapsed to 66 mV, so the bias noise no longer cancelled. Fix: top mirror resized, fold node
  lowered, output PMOS narrowed.
- **Noiseless leakage resistor in the enc bench.** A value written with ``temper`` made the
  resistor noiseless. Fix: value set in the control section, with a density check in the post
  script.
- **Noise operating point failed at ss_cold.** ``.nodeset`` broke the operating point, and
  bench sources trimmed by bisection did not converge at the corners. Fix: each held node is
  tied to the node its reset switch ties it to, and the inductor paths close while the channel
  is still in reset.
- **Measure lines read as figures.** Fix: vector arithmetic in place of ``meas``.
- **Low-range pedestal from the range switch (F4).** The NMOS range switch on the IN side fed
  1.19 nA of gate current into IN at ff_hot. Fix: the low-range strips are wired to IN, and a
  CMOS range switch (16 um NMOS, 16 um PMOS) and the small reset-time switch sit between the
  strips and VOUT, where every gate current flows into a driven node. Only the reset switch
  is left on IN.
- **Top mirror, sinks and cascodes out of saturation after degeneration.** The first
  degenerated version left the top mirror 53 mV below saturation at ss_cold, the PMOS
  cascodes 40 mV below at ff_hot, and the cascode branch current swung from 4.8 to 16.9 uA,
  because the tail and the sink reference had different Vds. Fix: the sink reference PMOS is
  cascoded by a pair-density device whose gate is VREF1, so its Vds equals the tail's; the
  top cascode gate is taken one resistor drop below a replica of the top mirror gate; the
  sinks are wider at L = 2 um.
- **Sink-gate filter without convergence (withdrawn).** An RC filter on the sink gate line,
  with or without a fast-charge switch, cut the sink reference noise from 68 to 21 e- at
  ss_hot, but the DC operating point of the loop and enc benches then failed at ss_cold
  (timestep too small, every node NaN), with every option tried. The filter was removed, and
  the sink reference noise is still open (below).
- **Reset-configuration margin of 55.0 degrees at ff_hot.** The wider top mirror lowered the
  mirror pole. Fix: Miller zero resistor from 5.3 to 6.3 kohm (65.3 degrees).
- **CSA noise above its budget (first degenerated version).** At the V2 noise point the sinks with their
  resistors give 79 to 89 e- (budget 50), the top mirror 35 to 47 e- (35), the other CSA
  devices 66 to 105 e- (30) and the bias 58 to 70 e- (20). The sink resistors drop only
  90 mV, which is the room left at ss_cold, so they make nearly as much noise as the devices
  they degenerate. The sink reference XMPL1 reaches the output through the top mirror pole
  (21 to 69 e-). Where the noise went after the
  later changes is in the ENC entries under Whole channel.
- **Range-switch PMOS leakage into IN.** With a 16 um PMOS range switch the low-range node,
  which reaches IN through the nine strips, carried 1.13% of the output noise at ff_hot
  against the 1% the enc bench allows (``share_lowcap_pct``). Fix: the PMOS narrowed to 4 um
  (0.39% at ff_hot); the NMOS keeps the on-resistance under 2 kohm.
- **Gain 1.7% low with the range-switch PMOS body on VOUT.** Tying its body to VOUT took its
  well capacitance from the low-range node to the output, which couples the node to VOUT in the
  high range and lowers the gain (transfer_high at ss_hot). Fix: body back on VDD.

Second stage and sample-and-hold
--------------------------------

- **Loop gain of only 42 to 51 dB in a single folded-cascode stage.** The NMOS of the kit has a
  gm/gds of about 30 even at L = 8 um, and the PMOS cascode neared triode at ss_hot. Fix: a
  common-source output stage, for 60 to 63 dB.
- **VREF2 kicked by 20 mV with a 0.6 us recovery** (INL 0.3%, gain +2%). The folding sources
  carried 7 uA against a 10 uA tail, so a fold node collapsed when the pair was steered. Fix:
  folding sources at 1.25 times the tail.
- **Reset overshoot of +77 mV with a slow tail.** The series resistor of the Miller compensation
  made a pole-zero pair at 69 ns. Fix: the Miller capacitor returns through the NMOS cascode
  source.
- **NMOS reset switch too slow at 0.63 V (ss_hot).** X lagged V2 and the release step was
  -30 mV. Fix: an NMOS and PMOS pair with half-size dummies.
- **Bias VREF2 noise at V2, amplified 3.3 times.** Fix: VREF2 is sampled with RST2 inside the
  stage onto a replica of the X capacitance, so its noise is frozen for CDS.
- **Follower room too small at the top at ss_hot.** Fix: follower W/L raised from 250 to 800
  (Vsg 0.369 V at ss_cold).
- **Stage loop cannot be cut at a pin.** Fix: the loop_stage2 bench opens the loop at X by a
  replica of C2 that cancels the charge of C2 and injects the test signal. It agrees with a
  double injection on a broken-out copy within 0.1 degree.
- **Fast-charge switch of the stage-2 bias filter that did not conduct.** A lone NMOS between
  the pin diode and the filtered gate NPG, which sits near mid-supply, had too little gate drive
  at power-up. Fix: an NMOS and PMOS pair, the PMOS driven from a local POR inverter.
- **Channel ready time of 13.5 us at ff_hot.** POR falls 2.2 to 2.8 us after VDD at ff_hot.
  NPG carried about 28 pF, a 20 pF PMOS gate capacitor beside the gates it drives, which the
  5 uA pin diode charged through the fast-charge switch, so NPG was still 50 mV off its final
  value when POR fell and then settled through the 200 kohm filter resistor (5.4 us). The same
  capacitor drew gate current through that resistor: at ff_hot the stage settled at 152 uA with
  it and 158 uA without it. The startup bench also took its final values 20 us after VDD, when
  the stage current was still 1.2% short. Fix: the capacitor removed (the folding sources take
  NPG in common, so its noise cancels in the mirror, and the stage's enc share stayed at 59 e-
  at ff_hot), and the startup windows lengthened to 100 us. Ready time 5.5 us at ff_hot.
- **Release kick from the reset boost.** The boost that doubled the tail while RST2 was high
  turned off at the RST2 falling edge, when the stage leaves reset, and kicked NOUT by 6 mV,
  which was still settling at the SHR edge. With a 12 kohm output filter the reset sample
  missed at ss_hot (settle_reset 0.204% FS). Fix: the boost removed; the stage slews back
  within RST2 without it (settle_reset 0.013% FS at ss_hot and overload_recovery 0.107% FS
  at ss_cold, signoff sim on commit 890f85e).
- **Output filter of a narrow transmission gate.** Narrowing the gate of the output filter to
  0.5 and 1 um cut enc at ff_hot from 274 to 260 e-, but its resistance rises at ss_cold near
  the reset level, and settle_reset went from 0.070 to 0.296% FS there. Fix: a 15 kohm rppd
  resistor, whose value moves little over the corners.
- **Overload recovery through the output filter.** With the filter resistor alone, V2 came
  back from the bottom rail after a 3x overload through 15 kohm and 5 pF (98 ns at ss_cold)
  and was still 0.4 mV behind NOUT at the SHR edge (overload_recovery 0.23% FS at ss_cold;
  0.83% with 20 kohm). Fix: a CMOS switch shorts the resistor while RST2 is high.

Whole channel
-------------

- **Settling error of 1.34% at tt against stretched phases.** The output drifts by about
  0.5 mV/us while SHS tracks, from current into IN, so a single stretched sample 9 us later reads
  the drift as settling error. Fix in the measurement: two stretched copies of each sample, and
  the settled value at the normal edge taken from the straight line through them.
- **Channel gain 2.6% high at tt, 22.53 mV/fC at ff_hot.** Cf_hi of 100 fF puts the gain
  at nominal at tt, and the MIM corners alone then spread it by 0.916 to 1.101. Fix: every
  feedback strip is 103 fF, which centres the gain between ss_hot and ff_hot.
- **Settling misses at the reset sample (open).** settle_reset_pct is 0.21% FS at tt, 0.45% at
  ss_cold and 0.29% at ss_hot, and the reset sample depends on the event before it (0.65% FS at
  ss_cold). Cause: after a large event the second stage slews back for most of the 300 ns of
  RST2 and has not settled when RST2 falls. After three times full scale at ss_hot V2 starts
  from the bottom rail and is still 23 mV off at the SHR edge (overload_recovery 0.71% FS).
  Fixed by the corrected settled value (design review F3), RST2 rising 10 ns after the SHS
  falling edge of the period before and held to 400 ns, and the second stage without its reset
  boost: settle_reset_pct is at most 0.016% FS and overload_recovery at most 0.107% FS
  (signoff sim, schematic, commit 890f85e).
- **ENC of 369 to 473 e- against 250 (first cut).** The second stage adds 210 to 360 e- because its
  source degeneration halves the pair's transconductance, so its folding sources and mirror
  count four times. The input pair adds 210 to 280 e- and the bias 90 to 140 e-. The attempts
  below brought it under the limit.
- **Low-noise second stage that does not recover from an overload (first ENC attempt,
  withdrawn).** Commit 141ea3d drops the degeneration, moves the Miller capacitor to N1 with a
  7.5 kohm zero, adds a 6 pF load on V2, RC-filtered bias gates, fold clamps, a class-AB
  coupled output device and extra tail and folding current while RST2 is high. Its CDS noise
  at V2 falls from 885 uV to 127 uV (tt) and 150 uV (ff_hot), and the spec checks of
  ``signoff run`` gave enc of 231 to 297 e- and settling of 0.17% FS at tt (0.39% at ss_cold, 0.75% at ss_hot). But after three
  times full scale the next event reads 9% FS wrong at tt and 105% at ss_cold, and at ss_hot
  the channel stays in a wrong state over the following range changes (89% FS). Cause not
  found yet; the overload drives V2 to a rail, and the reset boost and the AB output do not
  bring the stage back within RST2. The previous stage was restored.
- **Planted start-up fault no longer applied.** The patch was cut before a comment on the
  start-up device changed, so its context did not match and the faults check failed on a clean
  clone. Fix: the patch was cut again from the current bias netlist; it still holds the bias
  at zero current at tt (startup_us 20).
- **Headroom target read nonsense outside reset.** Its first version took DC operating points
  with RST low, where IN and the stage-2 input have no DC path, so the amplifiers sat at a
  rail and most devices read as out of saturation. Fix: the margins are read from a short
  transient, at the end of reset and with a full-scale charge, in both ranges.
- **ENC above 250 e- at ff_hot after the block rework (attempts two to four).** With the
  undegenerated second stage, the degenerated CSA sinks and mirror and the filtered bias lines,
  the enc bench gave 236 e- at tt, 204 at ss_cold, 247 at ss_hot and 275 e- at ff_hot, where the
  input pair alone was 237 e- (channel white noise 158, 1/f 142, induced gate 74, gate-current
  shot 73 at 349 pA) and the CSA sink resistors 68 e-. Each attempt below was run on a copy of
  the ff_hot enc run of ``signoff sim`` with one change, and the settling and overload rows on
  copies of the events and modes runs at ss_hot and ss_cold.

  - Attempt 2, a 5 pF capacitor on the sink gate line: 273 e-. Not kept.
  - Attempt 3, a longer closed-loop pole of the second stage (Miller capacitor 6.2 pF from
    5.4 pF): 265 e-; with 6.0 pF and a 12 kohm output filter the overload recovery at ss_cold
    rose to 0.36% FS. Not kept.
  - Attempt 4, a second pole after the loop: the output filter between NOUT and V2 made
    slower. A narrow transmission gate gave 260 e- but broke the reset sample at ss_cold
    (above, second stage); rppd resistors of 6, 12, 15 and 20 kohm with the 4 pF gave 264,
    252, 246 and 238 e-. 20 kohm missed overload_recovery (0.83% FS at ss_cold) and 12 kohm
    missed settle_reset at ss_hot until the reset boost was removed. Kept: 15 kohm, shorted
    while RST2 is high, without the boost. ``signoff sim`` on commit 890f85e gives enc of 209,
    183, 225 and 246 e- (tt, ss_cold, ss_hot, ff_hot), every row met, with 4 e- of room at
    ff_hot, not the 38 e- the plan keeps for extraction.

Charge amplifier layout
-----------------------

Figures in this section are from ``signoff extract`` of ``signoff/charge_amplifier.toml``
(Magic, capacitance only) and from ``signoff sim signoff/bazca.toml BENCH --corner CORNER`` with
the charge amplifier extracted.

- **TM1.a on every 1.14 um feedback strip.** The MIM PCell draws its top plate 0.12 um wider
  than the MIM, so a 1.14 um strip has a 1.26 um TopMetal1 plate against the 1.64 um minimum.
  Widening the plate by hand put 2.6 fF of TopMetal1 fringe from IN onto each strip's bottom
  plate. Fix: strips of 1.52 um, the narrowest whose own plate meets the rule. Strips of the
  second stage are still 1.14 um wide and must change the same way when it is drawn.
- **NBL.a beside every PMOS well tie.** The ntap1 PCell carries a buried-layer box that forms
  narrow notches against the PMOS well. Fix: 1 um ties with that box removed; the tie is still
  a well contact for LVS.
- **LU.a on the tail device.** No P+ may lie 20 um from a well tie, and the 120 um tail had one
  tie at its end. Fix: ties under the source bar every 20 um of a wide PMOS.
- **LU.b on the two fold sinks.** No part of an N+ active outside a well may lie more than
  20 um from a substrate tie, and XMN1 and XMN2, 55 um wide, had one tie each at their right
  end. The kit's DRC deck (read) flags only an active with no part within 20 um of a tie, so
  the drc of ``signoff run`` passed the cell. Fix: the ties under the source bar every 20 um
  go under every wide device, NMOS as well as PMOS.
- **Gain 17 to 19% low, reset step of 132 mV and ENC of 324 e- in the first extracted cut.**
  Every device sat at the bottom of its row, so its risers ran up to 45 um side by side. The
  range switches' VOUT and LOWCAP risers put 15 fF between the two nets, and LOWCAP floats
  on the 927 fF of low-range strips in the high range, so nearly all of it acted as feedback
  capacitance (gain_high 15.07 mV/fC at ss_hot). The IN reset switch's risers put 5 fF from IN
  to VOUT and 4.9 fF from IN to RSTB, which stepped the CSA output by 132 mV when reset opened
  (enc_operating_point_csa 131 mV at tt), and coupling along the pair's risers raised the CSA's
  other devices to 60% of the output noise. Fix: every element hangs from the top of its row,
  the gate riser sits between the source and drain risers, the front end (compensation, range
  switches, strips, IN reset switch, pair and reference hold) shares one row so that IN,
  REFG, LOWCAP and COMPX stay in one channel, and IN and LOWCAP get 2 um of clearance.
  LOWCAP to VOUT fell to 3.9 fF, IN to VOUT to 2.9 fF, IN to RSTB to 1.0 fF, and the enc bench
  gave 208 e- at tt with vcsa_op_error_mv 12.6.
- **enc bench void on the extracted cell.** Its deck probed the gds and gate current of named
  CSA devices, and the post grouped noise by device name, but Magic numbers every finger anew
  (X0, X1 and so on), so ngspice stopped on the probes. Fix: the bench became a command that
  finds each named device's fingers by model, gate, body and channel nets, writes the probes
  into the run folder and credits each finger's noise to its device.
- **Gains off centre on the extracted cell.** With 103 fF strips the extracted gains were 17.13
  and 20.42 mV/fC (high, ss_hot and ff_hot) and 1.772 and 2.126 mV/fC (low). The wiring across
  the feedback is fixed, so it does not scale with the MIM corners. Fix: Cf_hi re-centred to
  1.52 by 40.86 um and the low-range strips to 1.52 by 42.77 um, for equal room at ss_hot and
  ff_hot: 18.22 and 21.71 mV/fC, 1.816 and 2.178 mV/fC.
- **Extracted runs about four times slower than the schematic.** Magic writes one device for
  each finger (354 at first), and the events bench at tt took 9.7 minutes against about 2.
  Fix, in part: the tail drawn with 43 fingers of 10 um and the pair with 20 of 14 um, 271
  devices in all. The whole CI run on commit ee8b9f6 took 29 minutes on 8 cores, against 23 on
  the schematic. The wider pair fingers cost about 3 e- of ENC at ff_hot (243.5 with 40
  fingers, 247.0 with 20, each with the layout of its day).
- **phase_margin_reset of 52.4 degrees at ff_hot and 54.7 at tt on the extracted cell.** The
  CI run on commit ee8b9f6 missed the row, against 64.7 degrees or more on the schematic. In
  reset the loop crosses near 20 MHz, and the wiring on OUT1, the fold nodes and VOUT lowered
  the non-dominant poles: dropping every extracted wiring capacitor from a copy of the ff_hot
  loop run gave 64.5 degrees, dropping those of OUT1 alone 57.5, of the fold nodes 55.6 and of
  VOUT 55.0. Attempts, each on the ff_hot loop run:

  - Attempt 1, the NMOS row moved next to the front end and the pair to the left end of the
    front end, so that the fold tracks are short (fold wiring 145 to 110 fF): 52.6 degrees.
  - Attempt 2, tracks 1.2 um apart instead of 0.6 and trunks on a 3 um pitch, against the
    coupling of neighbouring tracks (OUT1 wiring 126 to 103 fF): 54.0 degrees.
  - Attempt 3, the extra compensation capacitor of the low range and reset (XCCX) from 2.0 to
    2.65 pF: 59.5 degrees at ff_hot and 61.6 at tt, the high range unchanged (87.1 degrees) and
    the low range 85.4. Kept, with attempts 1 and 2.


Channel model
-------------

- **Model bench at 9 minutes a corner, with its gain lines lost.** The first level sweep ran an
  extra operating point after each AC run. At a CSA level of 90 mV every gmin and source step
  failed, ngspice fell back to a transient operating point, which took minutes and gave a charge
  gain of 1.2e7 V/C, and the simulator's messages split some echoed parameter lines. Fix: the
  levels come from the offsets that the bench sets (0 to 168 mV above the CSA reset level, 0 to
  360 mV below the V2 reset level), each AC run makes its own operating point, no level sits at
  90 mV, and the parameters are written to ``model_parameters.txt`` apart from the log. Any
  ``Error`` line in the log fails the bench. The bench now takes about 3 minutes a corner.
- **Bias noise 2 e- in the model against 24 e- in the transistor estimate (tt).** The first
  model took the bias lines only at the CSA output, where the tail noise cancels between IN and
  the reference gate at 2 pF. Most of the bias noise reaches OUTS through the follower sources,
  which mirror the hold's bias line. Fix: the bias group is also taken at V2 (the second stage's
  bias line) and at OUTS (the follower sources), each beyond what the route before it shows.
  The model's bias lines then give 14.8 e- at tt, and its ENC 208.5 e- against 210.0 e-.
