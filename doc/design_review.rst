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

Results
-------

The figures below are from the schematic netlists: the spec checks of ``signoff run`` at the
four corners, and one run of ``make headroom``, which reads every transistor's margin of Vds
over its saturation voltage at the end of reset and with a full-scale charge, in both ranges.

- R1: the follower has W/L 800 and runs at 10 uA with a cascoded source. The two small charges
  of the transfer benches are on the fitted line: INL is at most 0.058% FS (high range) and
  0.073% FS (low range) over the corners. The headroom run shows the cascoded follower source
  of OUTR 37 mV below saturation at ss_hot while OUTR holds its reset level, which moves the
  held level but not the slope.
- R2: VREF2 is 0.54 V at ss_cold, 0.62 V at ss_hot and 0.66 V at ff_hot. Gain and INL are met
  at every corner. The headroom run shows one NMOS cascode of the second stage 83 mV below
  saturation at ff_hot with V2 at full scale, and one PMOS cascode of the CSA 34 mV below at
  ff_hot. Neither shows in INL.
- R3: every held-node path carries less than 0.01% of the output noise at every corner.
- R4: the gain is centred between ss_hot and ff_hot (18.13 and 21.82 mV/fC in the high range,
  1.817 and 2.187 mV/fC in the low range).
- R5: at ss_cold the range switch is 1.06 kohm, the hold switches 14.4 kohm (a 14 ns tracking
  pole with 1 pF), the CSA reset switch 38 kohm and the stage-2 reset switch 14 kohm.
  phase_margin_low is at least 95 degrees.
- R6: the reset configuration keeps 68 degrees or more. settle_history_pct is 0.65% FS at
  ss_cold, and overload_recovery misses at ss_hot (0.71% FS), both from the slow reset of the
  second stage, and both are pending.
- R7: settle_reset_pct is 0.21% FS at tt, 0.45% at ss_cold and 0.29% at ss_hot against 0.2%,
  pending. The pedestal is within 1 mV at every corner.
- R8: the stage-2 pole is 113 ns at tt, 141 ns at ss_cold, 143 ns at ss_hot and 93 ns at ff_hot.
  settle_signal_pct is at most 0.045% FS.
- S1: the CSA output in the ``.noise`` operating point is within 18 mV of its reset level and
  V2 within 1.3 mV at every corner.
- S2: the three start-up runs take at most 3.4 us at every corner. The planted start-up fault
  holds the bias at zero current at tt, ss_cold and ss_hot.
- S3: settle_signal_pct is at most 0.045% FS. The reset samples miss, as under R7.
- S4: not run yet.
