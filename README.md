# BAZCA

BAZCA is a dual-range charge-sensitive readout channel for one electrode of an imaging or X-ray
sensor, designed at transistor level on the IHP SG13G2 kit (sg13_lv devices, 1.2 V, -20 to
85 C). A PMOS-input charge amplifier (CSA) integrates the detector charge on a MIM feedback
capacitor, a capacitively coupled second stage amplifies it and sets the noise bandwidth, and a
sample-and-hold pair stores the reset and the signal level behind PMOS source followers. The
user, an ADC, takes OUTR minus OUTS.

Two techniques set the design apart:

- Correlated double sampling is done by the CSA reset switch itself. When RST opens, the kTC
  charge of the input node is frozen, the reset sample captures it, and the subtraction removes
  it with the offsets and the low-frequency noise. The reference gate of the input pair is held
  on its own MIM capacitor through a switch that opens with RST, so its noise is frozen too.
- The input pair is capacitively matched to the 2 pF detector. Its gate capacitance is chosen
  from the gm/ID tables in `sizing/tables/` (0.67 pF at gm/ID 20, the lowest ENC once 1/f
  noise is counted).

```
 detector            CSA                  second stage           sample and hold
 2 pF, 0.1 pA   +------------+          +--------------+        +--------------+
 IN ------------| -   Cf  97f|-- VCSA --| Cc 400f  -   |-- V2 --| SHR  1p  SF  |-- OUTR
                |    [+ 0.91p|          |    C2 194f   |        | SHS  1p  SF  |-- OUTS
        VREF1 --| + (held)   |  VREF2 --| + (held)     |        +--------------+
                +------------+          +--------------+
                 RST  RANGE              RST2                    SHR  SHS
                    bias: constant-gm beta multiplier with start-up, feeds all three
```

| Pin | Function |
|---|---|
| VDD, VSS | 1.2 V supply (1.08 to 1.32 V) and ground |
| IN | detector node, held at VREF1 (0.40 V), electrons in |
| RANGE | 1: 20 mV/fC (15 fC full scale), 0: 2 mV/fC (150 fC full scale) |
| RST | high resets the CSA with the range capacitor connected and holds VREF1 on the reference gate |
| RST2 | high resets the second stage; rises 10 ns after the SHS falling edge of the period before and falls 250 ns after RST |
| SHR, SHS | high tracks the reset and the signal level; each holds on its falling edge |
| OUTR, OUTS | held levels, each for a 1 pF load |

At 500 kS/s a period is RST 0 to 150 ns, RST2 from 10 ns after the previous SHS falling edge to
400 ns, SHR 320 to 730 ns, charge collected from 760 to 780 ns, SHS 800 to 1950 ns, and both
outputs valid from 1950 to 2320 ns. The rated figures hold for charge collected between 760 and
780 ns. Charge collected before SHR falls is lost in the reset sample, and charge collected later
in the signal phase has less time to settle and reads low.

The datasheet, [`doc/datasheet.rst`](doc/datasheet.rst), gives the pins, the timing diagram,
the operating conditions, every figure with its minimum, typical and maximum over the corners,
its source (model, schematic or extracted) and the run that made it, the supply current and
ready time at each corner, the supply rejection, the area of each block, and the main curves.

## Results

Every figure below is from the CI run of `.ci/run` on a clean clone of commit 8752d9c, whose
`signoff run signoff/bazca.toml` simulates the charge amplifier extracted from its layout
(Magic, capacitance only) and the second stage, sample-and-hold and bias as schematics. Its
table therefore marks every row "on the schematic"; its note names the three schematic
blocks. The corners are those of the specification: tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C,
wcs passives), ss_hot (1.08 V, 85 C, wcs passives) and ff_hot (1.32 V, 85 C, bcs passives). The
mismatch rows ran 30 fixed-seed samples. The ENC figures are `.noise` estimates at OUTS shaped
by the CDS transfer. They count the hold switches' share of the hold capacitors' kT/C, and the
model adds the full 2kT/C (27 e- at tt) in its place. The figures of the specification's rows
are the same, row by row, as those of the CI run on 49a538f, which had the same circuits. Both
configurations end in SIGNOFF PASS.
The first table holds the specification's rows, the second the project's own.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|---|
| enc | ≤ 250 | 210 | 183 | 224 | 247 | e- rms |
| enc_stretch | ≤ 150 (stretch) | 210 | 183 | 224 | 247 | e- rms |
| enc_5pf_stretch | ≤ 400 (stretch) | 463 | 382 | 454 | 571 | e- rms |
| gain_high | 18 to 22 | 19.85 | 18.27 | 18.22 | 21.70 | mV/fC |
| gain_low | 1.8 to 2.2 | 1.984 | 1.820 | 1.816 | 2.178 | mV/fC |
| inl_high | ≤ 0.5 | 0.0081 | 0.017 | 0.054 | 0.019 | % FS |
| inl_low | ≤ 0.5 | 0.0085 | 0.013 | 0.049 | 0.014 | % FS |
| events_typical | ≥ 100 | 100 | – | – | – | events |
| events | ≥ 100 | 100 | 100 | 100 | 100 | events |
| settling | ≤ 0.2 | 0.016 | 0.057 | 0.073 | 0.022 | % FS |
| supply_current | ≤ 450 | 415 | – | – | – | uA |
| phase_margin_high | ≥ 55 | 87.8 | 88.1 | 88.3 | 87.1 | deg |
| phase_margin_low | ≥ 55 | 85.3 | 84.6 | 85.2 | 85.4 | deg |
| phase_margin_stage2 | ≥ 55 | 94.0 | 94.2 | 93.8 | 93.2 | deg |
| bias_startup | ≤ 10 | 3.27 | 3.55 | 2.73 | 2.34 | us |
| pedestal (worst of \|mean\| + 3σ, 30 samples, both ranges) | -5 to 5 | -1.05 | -0.93 | -1.56 | -1.90 | mV |
| model_agreement (model ENC against the transistor estimate) | ≤ 20 | 0.72 | 0.60 | 0.74 | 0.60 | % |

The model's own figures at the same corners are ENC 208, 182, 223 and 246 e-, gain 19.85,
18.27, 18.22 and 21.71 mV/fC (high range) and 1.984, 1.820, 1.816 and 2.179 mV/fC (low range),
and INL at most 0.106% FS (ss_hot), against 0.054% FS on the transistors.

![OUTR minus OUTS against charge, 100 events at tt](doc/events_tt.png)

The plot is drawn by `make events` from the tt run of the events bench, with the charge
amplifier extracted, on commit 40dc74a and the same circuits.

Every row of the specification is met at every corner with the charge amplifier extracted,
except the enc stretch goals. The enc row keeps 3 e- (1.2%) of room at ff_hot, and the gain
rows keep about 1.2% (high range) and 0.9% (low range) at ss_hot and ff_hot. The crossings, run on
the schematic before the layout, found three failures (`doc/crossings.rst`). They stand in
`signoff/pending`, its only entry, with their reason. The planted start-up fault
(`tests/faults/bias_startup.patch`) and the planted layout fault
(`tests/faults/in_beside_vout.patch`, the output track beside the IN track) are run by
`signoff run`; in that CI run each failed its row (bias_startup and gain_high). The planted
circuit fault `tests/faults/c2_strip_length.patch` draws the second-stage feedback strips
28.07 um long instead of 27.08 um. On a patched copy at ss_hot (`signoff sim`, commit f92fae4)
it moves the model's gain from 18.22 to 17.58 mV/fC and its Cc/C2 from 2.067 to 1.995. In the CI
run it failed gain_high (17.58 mV/fC at ss_hot), as the two other faults failed their rows.

Project rows:

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|---|
| phase_margin_reset | ≥ 55 | 61.6 | 66.1 | 68.7 | 59.5 | deg |
| phase_margin_low_full_scale | ≥ 55 | 84.8 | 81.4 | 82.0 | 85.4 | deg |
| gain_high_mismatch (mean ± 3σ, 30 samples) | 18 to 22 | – | – | 18.12 | 21.82 | mV/fC |
| gain_low_mismatch (mean ± 3σ, 30 samples) | 1.8 to 2.2 | – | – | 1.810 | 2.185 | mV/fC |
| enc_operating_point_csa | -50 to 50 | 13.3 | 19.1 | 17.8 | 7.5 | mV |
| enc_operating_point_stage2 | -50 to 50 | -1.14 | -0.71 | -0.70 | -1.74 | mV |
| enc_path_in | ≤ 1 | 0.00010 | 0.000017 | 0.00018 | 0.00096 | % |
| enc_path_reference | ≤ 1 | 0.00016 | 0.000023 | 0.00021 | 0.0016 | % |
| enc_path_compensation | ≤ 1 | 1.3e-07 | 2.3e-08 | 1.8e-07 | 1.2e-06 | % |
| enc_path_stage2 | ≤ 1 | 0.00034 | 0.000056 | 0.0021 | 0.0048 | % |
| enc_path_stage2_reference | ≤ 1 | 0.00034 | 0.000056 | 0.0021 | 0.0048 | % |
| startup_slow_ramp | ≤ 10 | 3.27 | 3.55 | 0 | 2.34 | us |
| startup_held_supply | ≤ 10 | 2.19 | 2.71 | 2.73 | 1.68 | us |
| ready_time | ≤ 10 | 7.15 | 8.75 | 6.75 | 5.34 | us |
| settling_reset | ≤ 0.2 | 0.016 | 0.00069 | 0.010 | 0.022 | % FS |
| settling_signal | ≤ 0.2 | 0.00097 | 0.057 | 0.073 | 0.014 | % FS |
| overload_recovery | ≤ 0.2 | 0.019 | 0.125 | 0.0011 | 0.011 | % FS |
| range_change | ≤ 0.2 | 0.012 | 0.0095 | 0.015 | 0.0095 | % FS |

overload_recovery is the full-scale event that follows a single event of 3x full scale in the
20 mV/fC range, and recovery is rated up to 3x full scale. A larger single event can make
the channel fail. The event of the following period can then be lost entirely, reading near zero
or below it instead of its charge, and the period after that reads correctly. In such an event the CSA output rails,
and in the next reset the range switch ties the floating range capacitor to the railed output, so
IN is not back at VREF1 when RST opens. No bench of the project runs an overload above 3x full
scale.

## Layout

![Charge amplifier layout, 426 by 288 um](doc/charge_amplifier_layout.png)

The charge amplifier is drawn by `layout/charge_amplifier.py`, a gdstk script that reads the
device list of `circuits/charge_amplifier.spice`, places the kit's PCells (made through
KLayout) in four rows and wires them. Above each row lies a channel with one Metal4 track for
each net of the row, 1.2 um apart. A pin rises to its track on Metal3, or on Metal5 from a
capacitor plate, and a net used in more than one channel runs on a Metal3 trunk left of the
rows. Every port is labelled on its trunk or track in the top cell. `make layout` writes
`build/gds/charge_amplifier.gds`; no GDS is committed, and `make picture` draws the picture
above.

From the bottom, the rows hold the resistors (each drawn as straight segments in series) with
the bias filter capacitor, the PMOS mirrors, tail and output device, the NMOS sinks, cascodes,
bias and logic, and at the top the front end. The front end holds, from the left, the
reference hold, the input pair, the IN reset switch, the ten feedback strips, the range
switches and the compensation network, so IN, REFG, LOWCAP and COMPX stay inside one channel
and the fold nodes reach the sinks over a short trunk. Layout choices that the figures depend
on:

- The input pair is drawn as four units a device, placed A B B A A B B A between dummies on
  TAIL, in its own well. The top mirror and both cascode pairs are drawn A B B A, the sinks side
  by side.
- Every element hangs from the top of its row, and a device's gate riser lies between its
  source and drain risers, so risers of a switch's two sides never run far side by side.
- The IN and LOWCAP tracks have 2 um of clearance, IN lies next to the row and VSS, and VOUT
  runs at the top of the channel.
- The feedback strips are 1.52 um wide, the narrowest MIM whose own top plate meets the
  TopMetal1 width, and their lengths are centred on the extracted cell (Cf_hi 1.52 by
  40.86 um, the low-range strips 1.52 by 42.77 um).

`signoff run signoff/charge_amplifier.toml` judges the drawn cell: the kit's DRC deck, LVS by
Magic and netgen, and a capacitance extraction. In the CI run on commit 8752d9c it passes with
an area of 122,585 um2 and 2.50 pF of wiring capacitance in all, of which 82 fF is on IN and
60 fF on REFG (the enc bench prints both as `in_wiring_ff` and `refg_wiring_ff`). Its one row, `phase_margin_high_csa`,
runs `benches/loop_csa.sp`: the extracted amplifier alone in the high range, with 2 pF at IN
and a MIM of the second stage's Cc at the output. It gives 86.7, 86.8 and 84.3 degrees at tt,
ss_hot and ff_hot against 55.

## Running it

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with the kit's OSDI models,
Python 3.11 or later with its `venv` module, GNU make, bash, and the sign-off command `signoff`,
which judges every row of the specification. Only a last line of SIGNOFF PASS from `signoff` is
signed off; SIGNOFF OPEN means that everything that failed is on the pending list,
`signoff/pending`.

Every target that runs Python first builds `build/venv` from `requirements.txt`, and puts it first
on PATH, so the post scripts that `signoff` starts find their packages there. No separate set-up
step is needed, and a distribution Python that refuses pip is never asked to install anything.

```
make events    # the main job: 100 events at typical, build/events_tt.png, and the rows it missed
make test      # Python tests, then signoff run on every configuration in signoff/, then the pending list
```

The CI run above took 28.5 minutes on 8 cores, most of it in the 240 mismatch runs of the
pedestal and gain rows on the extracted charge amplifier. `make events` runs to its end when
`signoff sim` misses a row. It still draws the plot, lists the
missed rows, and then exits with the status of `signoff sim`. CI runs `.ci/run`, which installs
`python3-venv` when the plain `python3` lacks it and then runs `make test`.

Other targets, outside CI:

| Target | Result |
|---|---|
| `make headroom` | every transistor's margin of Vds over its saturation voltage at each corner, and each switch's on-resistance where its gate drive is least (its source highest against the supply) |
| `make crossings` | each block's shortest bench at the crossing corners of `crossings/bazca.toml`, into `build/crossings/` (see `doc/crossings.rst`) |
| `make tables` | the gm/ID and switch tables |
| `make layout` | the charge amplifier's GDS (also run by `make test` and `make events`) |
| `make picture` | the layout picture in `doc/` |
| `make patterns` | the benches' phase and charge sources and the schedules |
| `make plots` | the datasheet's PNGs in `doc/` and the model records, from the run folders of a finished `signoff run` (`RUNS=`, `RUN_NAME=`) |
| `make model-records` | `doc/model_records.rst`: the model's 1000-point transfer of both ranges at every corner, ENC against detector capacitance (0.5 to 10 pF) and against the CDS interval, from the parameters that the model bench wrote |
| `make psrr` | supply rejection after CDS at tt and ss_hot, both ranges, 10 kHz to 1 MHz (`doc/psrr.rst`) |

While working, one bench runs at one corner with
`signoff sim signoff/bazca.toml BENCH --corner CORNER -j 1`. Rows with mismatch samples are run
at every corner given, so `--samples 0` leaves them out of a quick run of a transfer bench.

The enc bench names devices of the charge amplifier, whose extracted netlist numbers every finger
anew. It is therefore a command (`bazca/enc_bench.py`) and not a deck. The command finds the
fingers of each named device by model, gate, body and channel nets, writes the probes and the deck
from `benches/enc.sp` into the run folder, runs ngspice there and credits each finger's noise to
its schematic device. On the schematic every device maps to itself.

The model bench (`bazca/model_bench.py`, also a command) runs `benches/model.sp` with the same
netlists: the loop gains and closed-loop gains of the CSA and the second stage over their output
swing, the follower slope, the charge gain of each held node, the hold capacitance, and
`.noise` at the CSA output (at 0.5, 2 and 10 pF), at V2 and at OUTS. From these it fits the
parameters of `bazca/model.py`, runs the enc deck itself for the transistor estimate, prints the
model's figures with `enc_agreement_pct`, and writes `model_parameters.json` into its run
folder for `make model-records`. A missing or garbled parameter, or any error line of ngspice,
fails the bench.

## Files

| Path | Content |
|---|---|
| `layout/` | the charge amplifier's layout script and the picture script |
| `circuits/` | the four leaf blocks (`charge_amplifier`, `second_stage`, `sample_hold`, `bias`) and `channel`, the top level |
| `benches/` | ngspice testbenches, and `patterns/` with the seeded phase and charge sources and their generator |
| `bazca/` | raw-file reader, measurement code (gain fit, INL, settling, CDS-weighted ENC), post scripts, the enc and model benches' commands, the channel model and its records, plots, headroom, crossings, supply rejection and area scripts |
| `sizing/` | gm/ID and switch-table generators and their tables |
| `crossings/` | the crossing corners, a configuration outside `signoff/` so that CI does not run it |
| `signoff/` | the sign-off configuration, its copy of the locked limits, and `pending` |
| `tests/` | pytest cases, inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review table, design failures, records of the model, the crossings and the supply rejection, plots |
| `psrr/` | the supply-rejection benches' configuration, outside `signoff/` so that CI does not run it |
