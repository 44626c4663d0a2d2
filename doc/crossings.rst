Crossings
=========

The specification judges the channel at tt, ss_cold, ss_hot and ff_hot, where the slow process
goes with wcs passives and the fast process with bcs passives. We also run each block's shortest
bench once at the crossings below, where process, temperature, supply and passives no longer move
together. These runs are outside CI. They show how much margin each block keeps off the judged
corners and are not rows of the sign-off.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Temperature
     - Supply
     - Passives
   * - ss_hot_bcs
     - ss
     - 85 C
     - 1.08 V
     - bcs
   * - ff_cold_wcs
     - ff
     - -20 C
     - 1.32 V
     - wcs
   * - ff_hot_low_supply
     - ff
     - 85 C
     - 1.08 V
     - bcs
   * - ss_cold_bcs
     - ss
     - -20 C
     - 1.08 V
     - bcs

The corners live in ``crossings/bazca.toml``, which includes ``signoff/bazca.toml`` and adds them.
It is kept outside ``signoff/`` because CI runs every configuration found there. ``make crossings``
runs ``signoff sim`` on it for each bench below and each crossing, with one core and without
mismatch samples, and writes every line that signoff printed, failures included, to
``build/crossings/results.txt``.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
   * - charge_amplifier
     - enc
   * - second_stage
     - loop_stage2
   * - sample_hold
     - pedestal (nominal, judged against the pedestal limits)
   * - bias
     - startup

Results
-------

The table below was made by ``make crossings`` on commit 3bacb2b, on the schematic netlists (the
circuits of that commit are those of 890f85e). Rows not shown (the other held-node paths, the
stage-2 operating point, enc_stretch) behave like the ones shown. "No figure" means that the
bench ran but gave no value, which ``signoff`` counts as a failure.

.. list-table::
   :header-rows: 1

   * - Row
     - ss_hot_bcs
     - ff_cold_wcs
     - ff_hot_low_supply
     - ss_cold_bcs
   * - enc (e- rms, limit 250)
     - 233
     - no figure (transient time step too small near 0.3 us, at the RST node)
     - 246
     - no figure (noise operating point with the CSA output at 0 V)
   * - enc_5pf_stretch (e- rms)
     - 551
     - no figure
     - 587
     - no figure
   * - enc_operating_point_csa (mV)
     - 8.5
     - no figure
     - -2.6
     - no figure
   * - phase_margin_stage2 (deg)
     - 92.8
     - 95.0
     - 93.0
     - 93.4
   * - pedestal, nominal (mV)
     - -0.28
     - -0.69
     - -0.36
     - 0.057
   * - bias_startup (us)
     - 1.94
     - 8.34
     - 2.41
     - 2.90
   * - startup_slow_ramp (us)
     - 0
     - 8.34
     - 0
     - 2.90
   * - startup_held_supply (us)
     - 1.94
     - 5.49
     - 2.41
     - 1.89
   * - ready_time (us, limit 10)
     - 24.7 (missed, 1 ms ramp)
     - 10.1 (missed, held supply)
     - 4.21
     - 5.73

What the runs show, and what is open (each is on the pending list under ``crossings``):

- enc is met where it gives a figure, 246 e- at ff, 85 C and 1.08 V, as close to the limit as
  at ff_hot.
- At the two cold crossings the enc bench gives no figure. At ss, -20 C with bcs passives its
  noise operating point, solved after the transient and the switch changes, lands with the
  CSA output at 0 V; the same operating point solved alone in a copy of the deck lands at
  0.41 V, so the bench's sequence of operating points picks a second solution. At ff, -20 C
  with wcs passives the transient stops on a time step too small near 0.3 us at the RST node.
  Neither is mended yet; the bench fails there, as a check that cannot run must.
- ready_time misses at two crossings. With the 1 ms ramp at ss, 85 C and bcs passives a block
  current is still more than 2% from its final value 24.7 us after the supply reaches 95% of
  its value, while the supply itself still rises; with the held supply at ff, -20 C and wcs
  passives the channel is ready after 10.1 us, POR falling after 5.5 us. Not mended yet.
- startup_slow_ramp reads 0 us at both hot crossings with bcs passives, as it does at ss_hot
  in the judged runs, which means the bias is within 2% before the supply is valid on that
  ramp.
