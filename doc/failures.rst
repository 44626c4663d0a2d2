Design failures
===============

Each failure met while building the channel, with its cause and its fix. Figures are from
schematic runs of the block benches or of ``signoff sim`` at the corner named.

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

Whole channel
-------------

- **Settling error of 1.34% at tt against stretched phases.** The output drifts by about
  0.5 mV/us while SHS tracks, from current into IN, so a single stretched sample 9 us later reads
  the drift as settling error. Fix in the measurement: two stretched copies of each sample, and
  the settled value at the normal edge taken from the straight line through them.
