Supply rejection
================

This record is written by ``make psrr`` (``bazca/psrr.py``) and is not edited by hand. It was made
on commit b892302, with the charge amplifier extracted from its layout (Magic, capacitance only).
signoff simulated these blocks as schematics: bias, second_stage, sample_hold.

The datasheet gives the part of a supply ripple that is left in OUTR minus OUTS. The benches
``benches/psrr_high.sp`` and ``benches/psrr_low.sp`` run the whole channel with half of full scale
(7.5 fC and 75 fC) in each of 50 periods at 500 kS/s, every period read after the 12 us power-up
reset. VDD is the corner's DC level plus a sine of 10 mV amplitude, which starts when the 1 us
supply ramp ends and reaches the VDD pin through 1 ohm and 1 nH in series. The phases and RANGE are
still driven from the DC level. A run at the same corner and range with no ripple gives the
error-free output, and the error is OUTR minus OUTS against that run, period by period.

At exactly 1 MHz, twice the sample rate, the ripple would meet the samples of every period at one
phase, and at 100 kHz at five phases only. We therefore run each frequency 3% high (10.3 kHz, 103
kHz and 1.03 MHz). Its phase then slips against the 2 us period, and the 50 reads see the ripple at
phases no more than 0.030 cycle (11 degrees) apart.

The rejection is 20 log10 of the ripple amplitude at the VDD pin over the peak error at the output,
so it is referred to the output, not to the input. The pin amplitude is a sine fitted at the ripple
frequency to the pin voltage from the end of the power-up reset to the last read. Full scale is the
300 mV output of 15 fC at 20 mV/fC or of 150 fC at 2 mV/fC.

Results
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - Ripple
     - Pin amplitude (mV)
     - Peak error (mV)
     - RMS error (mV)
     - Peak (% FS)
     - RMS (% FS)
     - Rejection (dB)
   * - tt
     - high
     - 10 kHz
     - 10.00
     - 0.0905
     - 0.0633
     - 0.0302
     - 0.0211
     - 40.9
   * - tt
     - high
     - 100 kHz
     - 10.00
     - 0.831
     - 0.583
     - 0.277
     - 0.194
     - 21.6
   * - tt
     - high
     - 1 MHz
     - 10.00
     - 2.11
     - 1.49
     - 0.703
     - 0.496
     - 13.5
   * - tt
     - low
     - 10 kHz
     - 10.00
     - 0.00944
     - 0.00539
     - 0.00315
     - 0.0018
     - 60.5
   * - tt
     - low
     - 100 kHz
     - 10.00
     - 0.344
     - 0.241
     - 0.115
     - 0.0804
     - 29.3
   * - tt
     - low
     - 1 MHz
     - 10.00
     - 5.5
     - 3.89
     - 1.83
     - 1.3
     - 5.2
   * - ss_hot
     - high
     - 10 kHz
     - 10.00
     - 0.149
     - 0.102
     - 0.0498
     - 0.0339
     - 36.5
   * - ss_hot
     - high
     - 100 kHz
     - 10.00
     - 1.19
     - 0.829
     - 0.395
     - 0.276
     - 18.5
   * - ss_hot
     - high
     - 1 MHz
     - 9.99
     - 3.37
     - 2.27
     - 1.12
     - 0.757
     - 9.4
   * - ss_hot
     - low
     - 10 kHz
     - 10.00
     - 0.0996
     - 0.0629
     - 0.0332
     - 0.021
     - 40.0
   * - ss_hot
     - low
     - 100 kHz
     - 10.00
     - 0.523
     - 0.349
     - 0.174
     - 0.116
     - 25.6
   * - ss_hot
     - low
     - 1 MHz
     - 10.00
     - 6.65
     - 4.7
     - 2.22
     - 1.57
     - 3.5

Where the channel responds linearly, the error of each period is a sine of the ripple's phase in
that period. The table below gives the amplitude of the sine fitted to the 50 errors, the largest
error that the fit leaves, and the mean error.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - Ripple
     - Sine part (mV)
     - Left by the fit (mV)
     - Mean error (mV)
   * - tt
     - high
     - 10 kHz
     - 0.0898
     - 0.0017
     - -0.0011
   * - tt
     - high
     - 100 kHz
     - 0.831
     - 0.0034
     - 0.0093
   * - tt
     - high
     - 1 MHz
     - 2.1
     - 0.0089
     - 0.00046
   * - tt
     - low
     - 10 kHz
     - 0.00746
     - 0.0022
     - 9.7e-05
   * - tt
     - low
     - 100 kHz
     - 0.343
     - 0.0046
     - 0.0042
   * - tt
     - low
     - 1 MHz
     - 5.5
     - 0.005
     - -0.00059
   * - ss_hot
     - high
     - 10 kHz
     - 0.146
     - 0.0064
     - -0.0061
   * - ss_hot
     - high
     - 100 kHz
     - 1.18
     - 0.018
     - 0.0067
   * - ss_hot
     - high
     - 1 MHz
     - 3.21
     - 0.14
     - -0.025
   * - ss_hot
     - low
     - 10 kHz
     - 0.0881
     - 0.0061
     - -0.0035
   * - ss_hot
     - low
     - 100 kHz
     - 0.496
     - 0.02
     - -0.0025
   * - ss_hot
     - low
     - 1 MHz
     - 6.64
     - 0.035
     - -0.026

The runs without ripple give the error-free output below, with its spread over the 50 periods and
the mean supply current after the power-up reset.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - OUTR - OUTS (mV)
     - Spread (mV)
     - Supply (uA)
   * - tt
     - high
     - 148.72
     - 0.023
     - 415
   * - tt
     - low
     - 148.76
     - 0.029
     - 415
   * - ss_hot
     - high
     - 136.05
     - 0.065
     - 431
   * - ss_hot
     - low
     - 136.01
     - 0.029
     - 431

Failures
--------

Every run ran and gave its figures.

Runs
----

Each run is ``signoff sim psrr/bazca.toml BENCH --corner CORNER -j 1 --samples 0``, with the ripple
set by ``--at ripple_hz=... --at ripple_amp=...``, into ``build/psrr/``, three at a time. The 16
runs took 21 minutes of wall time. ``psrr/bazca.toml`` includes ``signoff/bazca.toml`` and adds the
two benches. It is kept outside ``signoff/`` so that CI does not run it, and the figures are judged
against no limit.
