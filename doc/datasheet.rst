BAZCA datasheet
===============

BAZCA is a dual-range charge-sensitive readout channel for one electrode of an imaging or X-ray
sensor, on IHP SG13G2 with sg13_lv devices at 1.2 V. A PMOS-input charge amplifier (CSA)
integrates the detector charge on a MIM feedback capacitor, a capacitively coupled second stage
amplifies it and sets the noise bandwidth, and a sample-and-hold pair stores the reset level and
the signal level behind PMOS source followers. The ADC that follows takes OUTR minus OUTS.

Correlated double sampling needs no circuit of its own. The CSA reset switch freezes the kTC
charge of the input node when it opens, the reset sample captures it, and the subtraction removes
it with the offsets and the low-frequency noise. The input pair's gate capacitance is sized
against the 2 pF detector (capacitive matching).

::

   detector            CSA                  second stage           sample and hold
   2 pF, 0.1 pA   +------------+          +--------------+        +--------------+
   IN ------------| -   Cf  97f|-- VCSA --| Cc 400f  -   |-- V2 --| SHR  1p  SF  |-- OUTR
                  |    [+ 0.91p|          |    C2 194f   |        | SHS  1p  SF  |-- OUTS
          VREF1 --| + (held)   |  VREF2 --| + (held)     |        +--------------+
                  +------------+          +--------------+
                   RST  RANGE              RST2                    SHR  SHS
                      bias: constant-gm beta multiplier with start-up, feeds all three

Using the channel
-----------------

Connect the detector electrode to IN, which the channel holds at VREF1 (0.40 V), with electrons
flowing in. Select the range with RANGE, and change it only while RST is high. Drive the four
phases from the sequencer as below and read OUTR and OUTS in the read window; their difference
rises with the collected charge, by 20 mV/fC or 2 mV/fC. Each output drives the ADC's 1 pF
input. After power-up, hold every phase high for the power-up reset (the channel is ready
within 8.75 us of VDD valid at every corner), then start the periods. The first period is
valid, so no period needs to be discarded.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Pin
     - Kind
     - Function
   * - VDD, VSS
     - supply
     - 1.2 V (1.08 to 1.32 V) and ground
   * - IN
     - analog input
     - detector node, held at VREF1 (0.40 V), electrons in
   * - RANGE
     - static logic
     - 1: 20 mV/fC (15 fC full scale), 0: 2 mV/fC (150 fC full scale); changes while RST is high
   * - RST
     - logic, high active
     - resets the CSA with the range capacitor connected and holds VREF1 on the reference gate
   * - RST2
     - logic, high active
     - resets the second stage; rises 10 ns after the SHS falling edge of the period before and
       falls 250 ns after RST
   * - SHR, SHS
     - logic, high tracks
     - sample the reset level and the signal level on their falling edges
   * - OUTR, OUTS
     - analog outputs
     - held levels behind the followers, each for a 1 pF load; OUTS sits near 0.89 V at reset
       (tt) and falls with charge

Every logic pin is a CMOS input at VDD levels. The benches drive them through 200 ohm with 2 ns
edges.

Timing
------

One period at 500 kS/s lasts 2 us. Times are from the RST rising edge::

   time (ns)   0    150        400            730  760 780 800                1950      2320
   RST         ‾‾‾‾‾|______________________________________________________________________
   RST2        ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|____________________________________________________|‾‾‾‾‾‾
   SHR         ___________________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾|____________________________________________
   charge      ______________________________________|‾|________________________________
   SHS         __________________________________________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|___________
   OUTR, OUTS  ----------------------------------------------------------------<  valid  >
                                  320                                     1960 (RST2 up)

.. list-table::
   :header-rows: 1

   * - Phase
     - Start (ns)
     - End (ns)
     - Purpose
   * - RST
     - 0
     - 150
     - reset Cf with the range capacitor connected, hold VREF1 on the reference gate
   * - RST2
     - 10 after the previous SHS falling edge
     - 400
     - reset C2; the second stage slews back before RST opens and stores the CSA release step
   * - SHR
     - 320
     - 730
     - track, then hold the reset level
   * - charge
     - 760
     - 780
     - collect the detector charge (a current pulse in the testbenches). The rated figures hold
       for charge collected in this window. Charge collected before SHR falls is lost in the
       reset sample, and charge collected later in the signal phase has less time to settle and
       reads low.
   * - SHS
     - 800
     - 1950
     - track, then hold the signal level
   * - read
     - 1950
     - 2320
     - both outputs valid for the ADC

The reset sample and the signal sample are 1.22 us apart (the CDS interval). During the power-up
reset RST, RST2, SHR and SHS are all high, so the hold capacitors start at the V2 reset level.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typical
     - Max
     - Unit
   * - Supply VDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - Detector capacitance (rated)
     -
     - 2
     -
     - pF
   * - Detector leakage (rated)
     -
     - 0.1
     -
     - pA
   * - Load on OUTR and OUTS
     -
     - 1
     -
     - pF
   * - Sample rate
     -
     - 500
     -
     - kS/s

The corners are those of the specification: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -20 C, wcs
passives), ss_hot (ss, 1.08 V, 85 C, wcs passives) and ff_hot (ff, 1.32 V, 85 C, bcs passives).

Characteristics
---------------

Min and max are over the four corners, and the typical value is tt. The sources are:

- **extracted**: a transistor run in which the CSA is extracted from its layout (Magic,
  capacitance only) and the second stage, sample-and-hold and bias are schematics with estimated
  wire loads. Every figure marked so comes from the CI run of ``.ci/run`` on a clean clone of
  commit 8752d9c (``signoff run signoff/bazca.toml`` and ``signoff run
  signoff/charge_amplifier.toml``).
- **model**: the channel model (``bazca/model.py``), with its parameters taken by the model bench
  from block runs at the corner, with the CSA extracted, in the same CI run.

The ENC figures are ``.noise`` estimates at OUTS while SHS tracks, weighted by the CDS transfer
4 sin^2(pi f Ts) and divided by the gain to OUTS, because ngspice has no periodic noise analysis.

.. list-table::
   :header-rows: 1
   :widths: 30 8 8 8 8 10 12 16

   * - Figure
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
     - Worst corner
   * - Conversion gain, 20 mV/fC range
     - 18.22
     - 19.85
     - 21.70
     - mV/fC
     - 18 to 22
     - extracted
     - ss_hot, ff_hot
   * - Conversion gain, 20 mV/fC range
     - 18.22
     - 19.85
     - 21.71
     - mV/fC
     -
     - model
     - ss_hot, ff_hot
   * - Conversion gain, 2 mV/fC range
     - 1.816
     - 1.984
     - 2.178
     - mV/fC
     - 1.8 to 2.2
     - extracted
     - ss_hot, ff_hot
   * - Conversion gain, 2 mV/fC range
     - 1.816
     - 1.984
     - 2.179
     - mV/fC
     -
     - model
     - ss_hot, ff_hot
   * - Gain, 30 mismatch samples, mean ± 3 sigma, 20 mV/fC
     - 18.12
     -
     - 21.82
     - mV/fC
     - 18 to 22
     - extracted
     - ss_hot, ff_hot
   * - Gain, 30 mismatch samples, mean ± 3 sigma, 2 mV/fC
     - 1.810
     -
     - 2.185
     - mV/fC
     - 1.8 to 2.2
     - extracted
     - ss_hot, ff_hot
   * - Gain error against nominal, 20 mV/fC range
     - -8.88
     - -0.74
     - +8.53
     - %
     - ±10
     - model
     - ss_hot
   * - Gain error against nominal, 2 mV/fC range
     - -9.18
     - -0.80
     - +8.94
     - %
     - ±10
     - model
     - ss_hot
   * - INL, 20 mV/fC range (15 fC full scale)
     - 0.0081
     - 0.0081
     - 0.054
     - % FS
     - 0.5
     - extracted
     - ss_hot
   * - INL, 20 mV/fC range, 1000 points
     - 0.0060
     - 0.0060
     - 0.106
     - % FS
     -
     - model
     - ss_hot
   * - INL, 2 mV/fC range (150 fC full scale)
     - 0.0085
     - 0.0085
     - 0.049
     - % FS
     - 0.5
     - extracted
     - ss_hot
   * - INL, 2 mV/fC range, 1000 points
     - 0.0062
     - 0.0062
     - 0.106
     - % FS
     -
     - model
     - ss_hot
   * - ENC, 2 pF, 20 mV/fC range
     - 183
     - 210
     - 247
     - e- rms
     - 250
     - extracted
     - ff_hot
   * - ENC, 2 pF, 20 mV/fC range
     - 182
     - 208
     - 246
     - e- rms
     -
     - model
     - ff_hot
   * - Model ENC against the transistor estimate
     - 0.60
     - 0.72
     - 0.74
     - %
     - 20
     - model
     - ss_hot
   * - ENC, 5 pF, 20 mV/fC range
     - 382
     - 463
     - 571
     - e- rms
     - 400 (stretch)
     - extracted
     - ff_hot
   * - ENC, 5 pF, 20 mV/fC range
     - 380
     - 459
     - 564
     - e- rms
     -
     - model
     - ff_hot
   * - Pedestal after CDS, \|mean\| + 3 sigma of 30 samples, worse range
     - -1.90
     - -1.05
     -
     - mV
     - ±5
     - extracted
     - ff_hot
   * - Settling of either sample before its edge
     -
     - 0.016
     - 0.073
     - % FS
     - 0.2
     - extracted
     - ss_hot
   * - Full-scale event after a 3x overload (the largest rated), 20 mV/fC range
     -
     - 0.019
     - 0.125
     - % FS
     - 0.2
     - extracted
     - ss_cold
   * - First full-scale event after a range change
     -
     - 0.012
     - 0.015
     - % FS
     - 0.2
     - extracted
     - ss_hot
   * - Consecutive events read, 100 events of random charge
     - 100
     - 100
     - 100
     - events
     - 100
     - extracted
     -
   * - CSA phase margin, 20 mV/fC range
     - 87.1
     - 87.8
     - 88.3
     - deg
     - 55
     - extracted
     - ff_hot
   * - CSA phase margin, 2 mV/fC range
     - 84.6
     - 85.3
     - 85.4
     - deg
     - 55
     - extracted
     - ss_cold
   * - CSA phase margin, 2 mV/fC range at full-scale output
     - 81.4
     - 84.8
     - 85.4
     - deg
     - 55
     - extracted
     - ss_cold
   * - CSA phase margin in reset
     - 59.5
     - 61.6
     - 68.7
     - deg
     - 55
     - extracted
     - ff_hot
   * - Second-stage phase margin
     - 93.2
     - 94.0
     - 94.2
     - deg
     - 55
     - extracted
     - ff_hot
   * - Bias start-up, 1 us supply ramp
     - 2.34
     - 3.27
     - 3.55
     - us
     - 10
     - extracted
     - ss_cold
   * - Ready time, every block current within 2%, worst of three supply cases
     - 5.34
     - 7.15
     - 8.75
     - us
     - 10
     - extracted
     - ss_cold
   * - Supply current
     - 298
     - 415
     - 581
     - uA
     - 450 at tt
     - extracted
     - ff_hot

Recovery from an overload is rated up to 3x full scale. A larger single event can make
the channel fail. The event of the following period can then be lost entirely, reading near zero
or below it instead of its charge, and the period after that reads correctly. In such an event the CSA output rails,
and in the next reset the range switch ties the floating range capacitor to the railed output, so
IN is not back at VREF1 when RST opens. No bench of the project runs an overload above 3x full
scale.

The supply current at each corner is 415 uA at tt, 298 uA at ss_cold, 431 uA at ss_hot and
581 uA at ff_hot (the events bench, mean over the run). The constant-gm bias raises every current
at ff_hot, by 40% against tt, and the limit of 450 uA holds at tt only. The ready time is 7.15,
8.75, 6.75 and 5.34 us at tt, ss_cold, ss_hot and ff_hot.

The model's INL is twice the transistor figure at ss_hot because the model takes the follower and
loop-gain slopes at five levels and interpolates between them, and the transistor figure is the
residual at 13 charges. Both are far below the 0.5% limit.

Noise
-----

Each group's share of the ENC at 2 pF, in e- rms after CDS, both from the CI run of 8752d9c.

.. list-table::
   :header-rows: 1

   * - Group
     - tt, extracted
     - tt, model
     - ff_hot, extracted
     - ff_hot, model
   * - input pair (channel, gate current, 1/f)
     - 178.8
     - 178.7
     - 213.8
     - 214.0
   * - CSA sinks
     - 45.0
     - 45.0
     - 51.5
     - 51.8
   * - CSA top mirror
     - 21.3
     - 21.3
     - 24.5
     - 24.8
   * - other CSA devices
     - 75.4
     - 73.6
     - 87.1
     - 83.7
   * - second stage
     - 41.2
     - 35.6
     - 45.0
     - 37.6
   * - bias lines (CSA tail, second stage, follower sources)
     - 24.4
     - 14.8
     - 26.2
     - 21.8
   * - hold switches (extracted) and hold kTC (model)
     - 17.5
     - 26.6
     - 17.5
     - 27.8
   * - followers
     - 37.2
     - 38.2
     - 37.6
     - 38.6
   * - detector leakage
     - 0.8
     - 0.8
     - 0.8
     - 0.8
   * - total
     - 210.0
     - 208.5
     - 247.0
     - 245.5

The model refers each block's noise to its own input with the block's simulated transfer, fits
white, 1/f and parallel terms, and shapes them by the CDS weight with one CSA pole, two
second-stage poles and the hold pole. Its hold term is the full kT/C of both hold capacitors
(2kT/Ch, with Ch of 1.15 pF at tt), where ``.noise`` counts only the hold switches' share of it and
gives the rest to the second stage's output. What CDS leaves of the frozen kTC charge of the held
nodes (IN, the reference gate, the range strips, the compensation node and the held VREF2) is the
charge that each node's off path brings in over Ts, 2kT Ts/R. The paths are 14 Gohm or more (the
range strips at ff_hot; the enc bench prints each), which leaves at most 5.5 e-.

Because the model takes its noise densities from the simulator, its agreement with the transistor
estimate checks the shaping, the fits and the composition of the blocks, not the device noise
models themselves.

Supply rejection
----------------

A 10 mV sine on VDD through 1 ohm and 1 nH leaves the error below in OUTR minus OUTS, referred to
the output (``make psrr`` on commit b892302, CSA extracted, half of full scale in every period).
The record with the method is ``doc/psrr.rst``.

.. list-table::
   :header-rows: 1

   * - Corner, range
     - 10 kHz
     - 100 kHz
     - 1 MHz
   * - tt, 20 mV/fC
     - 0.09 mV (40.9 dB)
     - 0.83 mV (21.6 dB)
     - 2.1 mV (13.5 dB)
   * - tt, 2 mV/fC
     - 0.009 mV (60.5 dB)
     - 0.34 mV (29.3 dB)
     - 5.5 mV (5.2 dB)
   * - ss_hot, 20 mV/fC
     - 0.15 mV (36.5 dB)
     - 1.2 mV (18.5 dB)
     - 3.4 mV (9.4 dB)
   * - ss_hot, 2 mV/fC
     - 0.10 mV (40.0 dB)
     - 0.52 mV (25.6 dB)
     - 6.7 mV (3.5 dB)

CDS removes supply ripple well below 1/Ts, but the two samples 1.22 us apart see different
phases of a ripple near 1 MHz, so the rejection falls by about 20 dB a decade. The supply of this
channel must therefore be kept clean in the band from 100 kHz up, or decoupled on chip.

Area
----

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
     - How it is known
   * - charge amplifier
     - 122,585 (426 by 288 um)
     - drawn, DRC-clean and LVS-matched (CI run of 8752d9c)
   * - second stage
     - about 103,000
     - estimated
   * - sample-and-hold
     - about 25,000
     - estimated
   * - bias
     - about 88,000
     - estimated

The estimated areas are the sum of each block's gate, MIM and resistor areas, multiplied by 10.7,
the ratio of the drawn CSA's area to its own device area (``python3 -m bazca.area`` on the
charge amplifier's report). Only the charge amplifier is drawn, so the channel's total of about
339,000 um2 is an estimate.

Curves
------

.. image:: transfer_high.png
.. image:: transfer_low.png

Transfer and residual of both ranges at the four corners (extracted, CI run of 8752d9c).

.. image:: enc_detector.png

ENC against detector capacitance from the model, with the transistor estimate at 2 and 5 pF
(CI run of 8752d9c). Above 2 pF the ENC rises by about 85 e- a picofarad at tt. Below 1 pF
the model rises again, mostly in the noise of the other CSA devices (cascodes and output stage)
referred to IN and in the tail noise, which cancels between IN and the reference gate only when
their capacitances match near 2 pF. No transistor run checks the model below 2 pF.

.. image:: enc_interval.png

ENC against the CDS interval from the model, with the poles as simulated.

.. image:: noise_spectrum.png

CDS-weighted noise density at OUTS, referred to the input, by group, at tt and ff_hot
(extracted, CI run of 8752d9c).

.. image:: events_waveform.png

OUTR and OUTS over the 100-event run at tt, and two periods with their phases (extracted, CI
run of 8752d9c).

.. image:: charge_amplifier_layout.png

The drawn charge amplifier.

The model's full transfer (1000 points a range) and its ENC tables are in
``doc/model_records.rst``. The plots and the record are drawn by ``make plots`` from the run
folders of that CI run.

Not covered
-----------

- The crossings of process, temperature, supply and passive corners outside the specification's
  four were run on the schematic before the CSA was drawn and found three failures
  (``doc/crossings.rst``). They are not rated here.
- Only the charge amplifier is drawn. The second stage, sample-and-hold and bias are simulated as
  schematics with estimated wire loads, and their areas are estimates.
- Noise figures are ``.noise`` estimates, not periodic noise analyses.
