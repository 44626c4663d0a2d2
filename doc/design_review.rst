Design review
=============

The channel plan was reviewed before design work by reading it against the specification and
working concrete cases through it by hand. A second reading of the plan added four cases (S1 to
S4). Each case below holds for the plan. The table gives the fix that the design carries and the
bench or test that covers the case. Where the cover is not yet a passing row, the status column
says so and ``signoff/pending`` carries the item.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 36 14 27 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_cold and 1.08 V a PMOS follower of W/L 40 at 25 uA needs 0.54 V of Vsg, so OUTR at
       reset reaches 1.09 V and its current source leaves saturation. The follower slope near
       reset drops to 0.55 and the first transfer points lose about 15 mV.
     - blocks events, gain and INL at ss_cold
     - Follower at 10 uA, W/L near 250 with L of 0.5 um or more, in weak inversion, with a
       cascoded source.
     - transfer benches (two small charges) at ss_cold, ``make headroom``
   * - R2
     - At ff_hot the NMOS stack under V2 needs 0.28 V and the bcs swing is 341 mV, so a fixed
       VREF2 of 0.55 V puts the top 22% of full scale in triode.
     - blocks INL and gain at ff_hot
     - VREF2 rises with temperature and with VDD.
     - transfer benches at ss_hot and ff_hot, ``make headroom``
   * - R3
     - Switches just below threshold as the DC path of IN and of the held reference give 0.1 to
       10 Mohm, which adds 200 to 800 e- that CDS does not cancel.
     - blocks enc
     - In ``.noise`` every switch sits at its off-rail gate. The enc bench prints each held
       node's path resistance and its share of the output noise, and fails above 1%. The
       leakage enters as shot noise.
     - enc bench
   * - R4
     - At ss_hot with wcs capacitors the MIM term, the hot follower and the loop-gain drift give
       17.95 mV/fC against 18 mV/fC.
     - blocks gain_high and gain_low
     - Gain centred for equal room at ss_hot and ff_hot. Cf and C2 are built from 1.14 um strips
       and Cc is square, so the MIM corner moves the gain by 0.916 and 1.101.
     - gain rows at every corner
   * - R5
     - At ss_cold and 1.08 V minimum-length switches at 0.40 to 0.55 V do not conduct. SHR tracks
       too slowly and a minimum range switch costs the low-range loop 43 to 51 degrees.
     - blocks events, settling and phase_margin_low at ss_cold
     - Long-channel switches, range switch below 2 kohm, hold tracking pole of 50 ns or less.
     - settling and phase_margin_low at ss_cold, ``make headroom`` (on-resistance)
   * - R6
     - In the high range the closed reset switch and the 3.4 pF input leave the reset loop 15 to
       24 degrees of margin. 2 to 3% of the previous event is left when RST opens.
     - degrades margin, blocks settling after an overload
     - The range capacitor is connected during RST in both ranges. The reset configuration has
       its own phase-margin figure.
     - loop bench (``phase_margin_reset_deg``), events (``settle_history_pct``)
   * - R7
     - One RST edge released the CSA reset, the reference hold and the stage-2 reset together.
       Their steps leave 0.34 to 1.7 mV at the SHR edge against 0.62 mV allowed.
     - blocks settling at the reset sample
     - RST2 releases stage 2 150 ns after RST, so the CSA step is stored on Cc. The SHR edge is
       at 730 ns.
     - events (``settle_reset_pct``), pedestal
   * - R8
     - With a constant-gm bias the stage-2 pole scales with R times C, 1.21 times at wcs. A
       150 ns pole at tt leaves 0.22% at the SHS edge at the slow corners.
     - blocks settling at ss
     - Stage-2 pole of 120 ns at tt. Noise is quoted at ff_hot, where the pole is shortest.
     - settling at ss_cold and ss_hot, enc at ff_hot

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 36 14 27 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - ``.nodeset`` only guides the first pass of ``.noise``. The DC levels of IN, the held
       reference and the stage-2 input are then set by gate current through off switches, and
       1 pA through 100 Gohm moves a node by 100 mV. A starved stage reads as lower noise.
     - can pass the enc row in a state the channel never has
     - Each held node's DC path is closed in the bench by a very large noiseless inductor to its
       reset level, taken from a transient in the same deck. The run fails when an amplifier
       output in the ``.noise`` operating point is more than 50 mV from its reset level.
     - enc bench
   * - S2
     - A 1 us supply ramp couples 0.6 uA through 0.5 pF into the bias lines and can start a
       bias whose start-up branch is dead. A supply that rises in 1 ms carries only 0.6 nA.
     - a dead channel passes bias_startup
     - The startup bench adds a 1 ms ramp and a run from the zero-current state with the supply
       already up. The printed figure is the worst of the three.
     - startup bench, planted start-up fault
   * - S3
     - The settling error had no final value to compare with. A second-stage pole of 200 ns
       leaves 0.29% at the SHS edge, but a comparison with the last value or with the fitted
       gain line passes.
     - settling passes while missed
     - The events run repeats a full-scale event with its reset phases stretched and with its
       signal phase stretched. The error is the distance of each normal sample from its
       stretched value.
     - events (``settle_reset_pct``, ``settle_signal_pct``)
   * - S4
     - With bcs capacitors at 1.08 V the V2 swing is 341 mV. At ss_hot, or ff at 85 C and
       1.08 V, V2 then ends near 0.26 V, below the 0.28 V the NMOS stack needs, and the ss_hot
       window for VREF2 narrows to 0.62 to 0.64 V.
     - blocks INL at the crossings
     - VREF2 aimed near 0.55 V cold and 0.63 V hot at 1.08 V, and room at the top of the
       follower widened.
     - crossing runs outside CI (not run yet, listed in ``signoff/pending``)

Review of the first cut
-----------------------

The first cut was read against its netlists, benches and waveforms, and the plan was revised.
Each finding below has the fix that the design now carries and the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 36 14 27 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The enc bench took its noise at V2, ahead of the sampling switch, so the hold switch, the
       hold capacitor and the followers were left out.
     - wrong enc figure
     - ``.noise`` at OUTS while SHS tracks, weighted by the CDS transfer. The devices of the
       signal half count twice, the second time for the matching reset half. The V2 and
       hold-node figures and each group's share are printed beside it.
     - enc bench at every corner (``enc_e``, ``enc_v2_e``, ``enc_hs_e``, ``enc_<group>_e``)
   * - F2
     - The circuits around the input pair were as noisy as the pair: second stage, bias, top
       mirror and sinks.
     - blocks enc and enc_5pf_stretch
     - Tail and stage-2 bias lines filtered at their mirror gates with a fast-charge switch held
       by the power-on delay; an undegenerated second stage with long folding sources and
       mirror; degenerated sinks and top mirror; the rest of the current in the tail; a
       low-pass between the second stage and V2, outside its loop.
     - enc at every corner with each group's share
   * - F3
     - settle_reset took its settled value from events with a longer RST, which moves the level
       that the CSA release freezes.
     - settling figures read the wrong error
     - The settled reset value comes from a copy of the period in which only the SHR falling edge
       (with the charge and SHS behind it) is delayed. History is judged on OUTR minus OUTS.
     - events (``settle_reset_pct``, ``settle_history_pct``)
   * - F4
     - The low-range switch fed gate current into IN, and the pedestal bench ran the high range
       only.
     - blocks pedestal
     - The range switches sit between the low-range strips and the CSA output; only the reset
       switch is on IN, with a MIM charge-return capacitor instead of a MOS dummy. The pedestal
       bench runs both ranges and reports the larger.
     - pedestal at every corner with 30 samples (``pedestal_high_mv``, ``pedestal_low_mv``)
   * - F5
     - The hold capacitors started at 0.13 V after the power-up reset, and two warm-up periods
       were discarded.
     - first event wrong
     - SHR and SHS are high during the power-up reset, and every period after it is read.
     - events (``first_event_error_pct``)
   * - F6
     - The second stage was still slewing when RST opened, which froze up to 48 mV of spread on
       the CSA output.
     - spends CSA swing
     - RST2 rises 10 ns after the SHS falling edge of the period before, so the stage is back at
       its reset level when RST opens. The spread of the CSA output after release is printed.
     - events (``vcsa_release_spread_mv``), modes (``overload_recovery_pct``)
   * - F7
     - The gain rows had 0.6 to 0.9% of room, and MIM mismatch was not run.
     - blocks the gain rows after extraction
     - Gain centred between ss_hot and ff_hot; 30 mismatch samples at ss_hot and ff_hot in two
       project rows. Cf_hi and the low-range strips re-centred on the extracted netlist, with
       the IN and VOUT tracks apart and IN given clearance in the layout.
     - transfer benches and ``gain_high_mismatch``, ``gain_low_mismatch`` on the extracted CSA;
       the planted layout fault ``in_beside_vout``
   * - F8
     - The modes figures were divided by the nominal full scale.
     - figure too low at ss
     - Divided by the fitted gain times the full-scale charge, with a pytest case of unequal
       gains.
     - modes, ``tests/``
   * - F9
     - ``make headroom`` printed switch resistance at ss_cold only and left devices out.
     - margins under-reported
     - Each switch at the corner where its source is highest; every device listed.
     - ``make headroom``
   * - F10
     - ``.ci/run`` installed with pip into the system Python.
     - set-up fails
     - A virtual environment under ``build/``, made by ``make``.
     - ``.ci/run`` on a clean clone with a plain PATH and an empty HOME

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 36 14 27 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The pair's 1/f and gate-current noise are fixed by its gate capacitance, and its white
       noise by the tail current and the noise bandwidth, so the pair alone came near the whole
       budget.
     - enc keeps less room for extraction
     - Pair at 0.67 pF of Cgg, the lowest ENC once 1/f and gate current are counted; the
       noise bandwidth cut by a second pole after the second stage.
     - enc at every corner, each group's share
   * - P2
     - An undegenerated second stage slews slowly, so it could still be slewing when RST opens
       after full scale or an overload.
     - blocks overload_recovery and the reset-slew rule
     - Output source above the tail, an overload clamp, RST2 rising 10 ns after the SHS falling
       edge of the period before and held to 400 ns; the output low-pass shorted while RST2 is
       high, so V2 comes back with NOUT.
     - events, modes (``overload_recovery_pct``), supply_current
   * - P3
     - A fast-charge switch that follows the start-up node opens too early, and the filtered
       gate then settles slowly.
     - blocks bias_startup and the ready time
     - The fast-charge switches are held by a power-on delay from the bias block.
     - startup bench (fast, slow and held supply), ``ready_time``
   * - P4
     - MIM mismatch takes about 0.5% of the gain room.
     - gain rows under mismatch
     - Every other drift from tt held within 0.3%; 30 mismatch samples in project rows.
     - ``gain_high_mismatch``, ``gain_low_mismatch``
   * - P5
     - A range switch on the CSA output side sees up to 0.57 V and more in an overload.
     - phase_margin_low, overload_recovery
     - A CMOS range switch (16 um NMOS, 4 um PMOS); the loop bench adds the low range at
       full-scale output.
     - ``phase_margin_low_full_scale``, modes

Results
-------

The figures in the list below are from the schematic netlists, from ``signoff sim`` of one
bench at one corner on commit 890f85e at the four corners of the specification, from one run
of ``make headroom`` on the same circuits, which reads every transistor's margin of Vds over
its saturation voltage at the end of reset and with a full-scale charge, in both ranges, and
from one run of ``make crossings`` (``doc/crossings.rst``).

The charge amplifier has since been drawn, and the CI run on commit 40dc74a judges every row
with it extracted (the README's tables hold all its figures). The cases that the extraction
moved read there as follows:

- F1, P1: enc is 210, 183, 224 and 247 e- (tt, ss_cold, ss_hot, ff_hot), with 82 fF of wiring
  on IN and 60 fF on REFG. The room at ff_hot is 3 e-.
- R4, F7, P4: Cf_hi and the low-range strips were re-centred on the extracted cell. gain_high
  is 18.22 and 21.70 mV/fC at ss_hot and ff_hot, gain_low 1.816 and 2.178 mV/fC,
  gain_high_mismatch 18.12 and 21.82 mV/fC, gain_low_mismatch 1.810 and 2.185 mV/fC. The
  planted layout fault, with the output track beside IN, takes gain_high to 17.37 mV/fC at
  ss_hot and is caught.
- R6: phase_margin_reset fell to 52.4 degrees at ff_hot with the first extracted cell, and is
  59.5 degrees or more after the layout and compensation changes in ``doc/failures.rst``.
- S1: the CSA output in the ``.noise`` operating point is within 19.1 mV of its reset level.

The list below is the schematic record:

- R1: the follower has W/L 800 and runs at 10 uA with a cascoded source. INL is at most
  0.050% FS (high range) and 0.068% FS (low range) over the corners. The headroom run shows the
  cascoded follower sources 36 to 71 mV below saturation at ss_hot with a full-scale charge,
  which moves the held level but not the slope.
- R2: VREF2 tracks temperature and supply; gain and INL are met at every corner.
- R3: every held-node path carries less than 0.005% of the output noise, and the low-range node
  0.39% at ff_hot.
- R4: gain_high is 18.11 mV/fC at ss_hot and 21.78 at ff_hot, gain_low 1.814 and 2.182 mV/fC.
- R5: phase_margin_low is at least 89.0 degrees; the headroom run prints each switch's
  on-resistance at the corner where its drive is least.
- R6: phase_margin_reset is at least 64.7 degrees; settle_history_pct is at most 0.0077% FS.
- R7: settle_reset_pct is at most 0.016% FS; the pedestal is within -1.94 mV (mean minus
  3 sigma of 30 samples, ff_hot).
- R8: the stage-2 closed-loop pole is 103 ns at tt, 126 ns at ss_cold, 130 ns at ss_hot and
  88 ns at ff_hot; settle_signal_pct is at most 0.151% FS (ss_hot). That figure comes from a
  straight line through two stretched samples and moved between 0.075 and 0.151% FS between
  netlists that differed only by an off device, so it carries numerical noise of that size.
- S1: the CSA output in the ``.noise`` operating point is within 12.2 mV of its reset level and
  V2 within 1.4 mV at every corner. At the cold crossing with bcs passives the bench's noise
  operating point lands with the CSA output at 0 V and the bench fails (open, on the pending
  list under crossings).
- S2: bias_startup is at most 4.4 us and the ready time at most 8.7 us at every corner. The
  planted start-up fault is run by ``signoff run``.
- S3: settle_signal_pct is at most 0.151% FS, settle_reset_pct at most 0.016% FS.
- S4: run by ``make crossings``; the two hot crossings meet enc (233 and 246 e-), and the
  failures found there are listed in ``doc/crossings.rst``.
- F1: enc at OUTS is 209, 183, 225 and 246 e- (tt, ss_cold, ss_hot, ff_hot); at V2 204 to 242
  e- and at the hold node 205 to 243 e-. At ff_hot the input pair gives 215 e-, the other CSA
  devices 81 e-, the sinks 50 e-, the second stage 45 e-, the followers 37 e-, the top mirror
  27 e-, the bias 25 e- and the hold switches 17 e-.
- F2: as F1. enc_5pf_stretch is 390 to 601 e- against the 400 e- goal; the pair's white and
  1/f noise grow with the total input capacitance, which a 5 pF detector more than doubles.
- F3: settle_reset_pct 0.0056 to 0.016% FS, settle_history_pct at most 0.0077% FS.
- F4: the pedestal row runs both ranges with 30 samples at every corner, within -1.94 mV.
- F5: first_event_error_pct is at most 0.021% FS.
- F6: vcsa_release_spread_mv is 0.16 mV at tt, 1.34 mV at ss_cold, 0.56 mV at ss_hot and
  0.23 mV at ff_hot; overload_recovery is at most 0.107% FS (ss_cold).
- F7: gain_high_mismatch is 18.03 mV/fC at ss_hot and 21.87 at ff_hot (mean minus and plus
  3 sigma), gain_low_mismatch 1.809 and 2.190 mV/fC. Re-centring on the extracted netlist
  comes with the drawn charge amplifier.
- F8: overload_recovery and range_change are divided by the fitted full scale; the pytest
  cases pass.
- F9: the headroom run lists every device and each switch at the corner where its source is
  highest. Below saturation: XMNBC by 86 mV at ff_hot in reset in the high range, the hold
  follower sources and their cascodes by 36 to 71 mV at ss_hot and ff_hot, and devices that are
  off or serve as capacitors (the fast-charge switches, the start-up sense device, the POR
  current source and the MOS capacitor on NCP). The output-filter bypass is 5.6 kohm at ss_hot
  and 18 kohm at ss_cold.
- F10: covered by the CI run on a clean clone.
- P1: as F1; the pair alone is 215 e- at ff_hot, so enc keeps 1.6% of room there, not the 15%
  the plan aimed at for extraction.
- P2: supply_current is 415 uA at tt; overload_recovery as F6.
- P3: ready_time is 5.4 to 8.7 us at the four corners.
- P4: drift of the gain from tt beside the MIM factors 0.916 and 1.101 is -0.28% at ss_hot and
  -0.18% at ff_hot in the high range, -0.22% and -0.16% in the low range.
- P5: phase_margin_low_full_scale is at least 86.9 degrees.
