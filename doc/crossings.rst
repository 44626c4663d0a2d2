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

The table below was made by ``make crossings`` on commit 95ad35c, on the schematic netlists. Rows
not shown (the other held-node paths, the stage-2 operating point, enc_stretch) behave like the
ones shown.

.. list-table::
   :header-rows: 1

   * - Row
     - ss_hot_bcs
     - ff_cold_wcs
     - ff_hot_low_supply
     - ss_cold_bcs
   * - enc (e- rms, limit 250)
     - 316 (missed)
     - 310 (missed)
     - 341 (missed)
     - 276 (missed)
   * - enc_5pf_stretch (e- rms)
     - 995
     - 731
     - 1136
     - 858
   * - enc_operating_point_csa (mV)
     - 7.0
     - -11.4
     - -5.9
     - 8.6
   * - enc_path_in (%)
     - 0.0017
     - 0.0029
     - 0.012
     - 0.0002
   * - phase_margin_stage2 (deg)
     - 90.5
     - 91.1
     - 90.0
     - 90.5
   * - pedestal, nominal (mV)
     - -0.014
     - -1.48
     - -0.85
     - 0.026
   * - bias_startup (us)
     - 1.94
     - 8.47
     - 1.83
     - 2.85
   * - startup_slow_ramp (us)
     - 0
     - 8.47
     - 0
     - 2.85
   * - startup_held_supply (us)
     - 1.94
     - 2.47
     - 1.83
     - 1.85

We note three things:

- The enc row misses at every crossing, as it does at the judged corners. The 1.08 V fast corner
  is the worst at 341 e-.
- Start-up at ff, -20 C and 1.32 V with wcs passives takes 8.5 us, the closest to the 10 us limit
  of any run.
- startup_slow_ramp reads 0 us at both hot crossings with bcs passives, as it does at ss_hot in
  the judged runs. A start-up time of zero on a 1 ms ramp is not credible, so that figure of the
  startup bench needs a look before it is trusted.
