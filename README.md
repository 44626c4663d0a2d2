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

At 500 kS/s a period is RST 0 to 150 ns, RST2 from 10 ns after the previous SHS falling edge to 400 ns, SHR 320 to 730 ns, charge from
760 ns, SHS 800 to 1950 ns, and both outputs valid from 1950 to 2320 ns.

## Results

Every figure below is from the schematic netlists (no block is drawn yet), from `signoff sim
signoff/bazca.toml BENCH --corner CORNER`, one bench at one corner, on commit 890f85e (the
circuits as committed here), at the four corners of the specification: tt (1.2 V, 27 C),
ss_cold (1.08 V, -20 C, wcs passives), ss_hot (1.08 V, 85 C, wcs passives) and ff_hot (1.32 V,
85 C, bcs passives). The mismatch rows ran 30 fixed-seed samples. The ENC figures are `.noise`
estimates at OUTS shaped by the CDS transfer, and leave out the 31 e- of hold-capacitor kTC
that `.noise` cannot see. The first table holds the specification's rows, the second the
project's own. The CI run of `signoff run` judges the same rows.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|---|
| enc | ≤ 250 | 209 | 183 | 225 | 246 | e- rms |
| enc_stretch | ≤ 150 (stretch) | 209 | 183 | 225 | 246 | e- rms |
| enc_5pf_stretch | ≤ 400 (stretch) | 478 | 390 | 461 | 601 | e- rms |
| gain_high | 18 to 22 | 19.82 | 18.16 | 18.11 | 21.78 | mV/fC |
| gain_low | 1.8 to 2.2 | 1.985 | 1.818 | 1.814 | 2.182 | mV/fC |
| inl_high | ≤ 0.5 | 0.0079 | 0.021 | 0.050 | 0.011 | % FS |
| inl_low | ≤ 0.5 | 0.068 | 0.014 | 0.051 | 0.014 | % FS |
| events_typical | ≥ 100 | 100 | – | – | – | events |
| events | ≥ 100 | 100 | 100 | 100 | 100 | events |
| settling | ≤ 0.2 | 0.0097 | 0.059 | 0.151 | 0.016 | % FS |
| supply_current | ≤ 450 | 415 | – | – | – | uA |
| phase_margin_high | ≥ 55 | 89.7 | 90.0 | 90.1 | 89.3 | deg |
| phase_margin_low | ≥ 55 | 89.6 | 89.0 | 89.6 | 90.0 | deg |
| phase_margin_stage2 | ≥ 55 | 94.0 | 94.2 | 93.8 | 93.2 | deg |
| bias_startup | ≤ 10 | 4.40 | 3.56 | 2.69 | 2.81 | us |
| pedestal (worst of \|mean\| + 3σ, 30 samples, both ranges) | -5 to 5 | -1.25 | -1.09 | -1.65 | -1.94 | mV |

![OUTR minus OUTS against charge, 100 events at tt](doc/events_tt.png)

The plot is drawn by `make events` from the tt run of the events bench (schematic).

Every row of the specification is met at every corner on the schematic, except the enc stretch
goals. The enc row keeps only 1.6% of room at ff_hot, where the extracted charge amplifier must
still pass it. The model and its agreement row, the drawn charge amplifier and two of the
planted faults are not built yet, and the crossings found three failures
(`doc/crossings.rst`). Each stands in `signoff/pending` with its reason. The planted start-up
fault (`tests/faults/bias_startup.patch`) is run by `signoff run` and must fail bias_startup.

Project rows:

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|---|
| phase_margin_reset | ≥ 55 | 66.3 | 70.4 | 72.7 | 64.7 | deg |
| phase_margin_low_full_scale | ≥ 55 | 89.3 | 86.9 | 87.4 | 90.0 | deg |
| gain_high_mismatch (mean ± 3σ, 30 samples) | 18 to 22 | – | – | 18.03 | 21.87 | mV/fC |
| gain_low_mismatch (mean ± 3σ, 30 samples) | 1.8 to 2.2 | – | – | 1.809 | 2.190 | mV/fC |
| enc_operating_point_csa | -50 to 50 | 2.0 | 12.2 | 10.6 | -11.3 | mV |
| enc_operating_point_stage2 | -50 to 50 | -1.03 | -0.90 | -0.96 | -1.32 | mV |
| enc_path_in | ≤ 1 | 0.00015 | 0.000025 | 0.00019 | 0.0012 | % |
| enc_path_reference | ≤ 1 | 0.00022 | 0.000032 | 0.00023 | 0.0020 | % |
| enc_path_compensation | ≤ 1 | 2.2e-07 | 3.8e-08 | 2.2e-07 | 1.8e-06 | % |
| enc_path_stage2 | ≤ 1 | 0.00034 | 0.000057 | 0.0021 | 0.0048 | % |
| enc_path_stage2_reference | ≤ 1 | 0.00034 | 0.000057 | 0.0021 | 0.0048 | % |
| startup_slow_ramp | ≤ 10 | 3.31 | 3.56 | 0 | 2.45 | us |
| startup_held_supply | ≤ 10 | 4.40 | 2.69 | 2.69 | 2.81 | us |
| ready_time | ≤ 10 | 7.09 | 8.69 | 6.83 | 5.45 | us |
| settling_reset | ≤ 0.2 | 0.0097 | 0.0056 | 0.013 | 0.016 | % FS |
| settling_signal | ≤ 0.2 | 0.00023 | 0.059 | 0.151 | 0.0073 | % FS |
| overload_recovery | ≤ 0.2 | 0.019 | 0.107 | 0.0061 | 0.010 | % FS |
| range_change | ≤ 0.2 | 0.013 | 0.011 | 0.016 | 0.010 | % FS |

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
Magic and netgen, and a capacitance extraction. It passes with an area of 122,585 um2 and
2.50 pF of wiring capacitance in all, of which 82 fF is on IN and 60 fF on REFG (the enc bench
prints both as `in_wiring_ff` and `refg_wiring_ff`). Its one row, `phase_margin_high_csa`,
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

`make events` runs to its end when `signoff sim` misses a row. It still draws the plot, lists the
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

While working, one bench runs at one corner with
`signoff sim signoff/bazca.toml BENCH --corner CORNER -j 1`. Rows with mismatch samples are run
at every corner given, so `--samples 0` leaves them out of a quick run of a transfer bench.

The enc bench names devices of the charge amplifier, whose extracted netlist numbers every finger
anew. It is therefore a command (`bazca/enc_bench.py`) and not a deck. The command finds the
fingers of each named device by model, gate, body and channel nets, writes the probes and the deck
from `benches/enc.sp` into the run folder, runs ngspice there and credits each finger's noise to
its schematic device. On the schematic every device maps to itself.

## Files

| Path | Content |
|---|---|
| `layout/` | the charge amplifier's layout script and the picture script |
| `circuits/` | the four leaf blocks (`charge_amplifier`, `second_stage`, `sample_hold`, `bias`) and `channel`, the top level |
| `benches/` | ngspice testbenches, and `patterns/` with the seeded phase and charge sources and their generator |
| `bazca/` | raw-file reader, measurement code (gain fit, INL, settling, CDS-weighted ENC), post scripts, the enc bench's command, headroom target |
| `sizing/` | gm/ID and switch-table generators and their tables |
| `crossings/` | the crossing corners, a configuration outside `signoff/` so that CI does not run it |
| `signoff/` | the sign-off configuration, its copy of the locked limits, and `pending` |
| `tests/` | pytest cases, inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review table, design failures, plots |
