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
 IN ------------| -   Cf 103f|-- VCSA --| Cc 400f  -   |-- V2 --| SHR  1p  SF  |-- OUTR
                |    [+ 0.93p|          |    C2 194f   |        | SHS  1p  SF  |-- OUTS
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
| RST2 | high resets the second stage; falls 150 ns after RST |
| SHR, SHS | high tracks the reset and the signal level; each holds on its falling edge |
| OUTR, OUTS | held levels, each for a 1 pF load |

At 500 kS/s a period is RST 0 to 150 ns, RST2 0 to 300 ns, SHR 320 to 730 ns, charge from
760 ns, SHS 800 to 1950 ns, and both outputs valid from 1950 to 2320 ns.

## Results

Every figure below is from the schematic netlists (no block is drawn yet), from the spec checks
of `signoff run signoff/bazca.toml` on the committed sources, at the four corners of the
specification: tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C, wcs passives), ss_hot (1.08 V, 85 C,
wcs passives) and ff_hot (1.32 V, 85 C, bcs passives). The ENC figures are `.noise` estimates
shaped by the CDS transfer, and leave out the 31 e- of hold-capacitor kTC that `.noise` cannot
see. The first table holds the specification's rows, the second the project's own.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|---|
| enc | ≤ 250 | 377 | 374 | 473 | 369 | e- rms |
| enc_stretch | ≤ 150 (stretch) | 377 | 374 | 473 | 369 | e- rms |
| enc_5pf_stretch | ≤ 400 (stretch) | 910 | 701 | 862 | 1205 | e- rms |
| gain_high | 18 to 22 | 19.9 | 18.2 | 18.1 | 21.8 | mV/fC |
| gain_low | 1.8 to 2.2 | 1.99 | 1.82 | 1.82 | 2.19 | mV/fC |
| inl_high | ≤ 0.5 | 0.0062 | 0.043 | 0.0575 | 0.0357 | % FS |
| inl_low | ≤ 0.5 | 0.0729 | 0.0298 | 0.0565 | 0.0057 | % FS |
| events_typical | ≥ 100 | 100 | – | – | – | events |
| events | ≥ 100 | 100 | 100 | 100 | 100 | events |
| settling | ≤ 0.2 | 0.211 | 0.648 | 0.292 | 0.127 | % FS |
| supply_current | ≤ 450 | 338 | – | – | – | uA |
| phase_margin_high | ≥ 55 | 90.7 | 91.2 | 91 | 90.3 | deg |
| phase_margin_low | ≥ 55 | 96.7 | 98.4 | 97.4 | 95 | deg |
| phase_margin_stage2 | ≥ 55 | 90.7 | 90.8 | 90.7 | 90 | deg |
| bias_startup | ≤ 10 | 3.31 | 3.43 | 2.66 | 2.38 | us |
| pedestal (mean ± 3σ of 30 samples) | -5 to 5 | -0.84 to 0.64 | -0.83 to 0.59 | -0.99 to 0.60 | -0.84 to 0.88 | mV |

![OUTR minus OUTS against charge, 100 events at tt](doc/events_tt.png)

The plot is drawn by `make events` from the tt run of the events bench (schematic).

Unmet: enc at every corner, settling (0.21% FS at tt, 0.65% at ss_cold, 0.29% at ss_hot),
and the project's settling_reset and overload_recovery rows at the slow corners. The model and
its agreement row, the drawn charge amplifier and two of the planted faults are not built yet.
Each stands in `signoff/pending` with its reason. The planted start-up fault
(`tests/faults/bias_startup.patch`) is run by `signoff run` and must fail bias_startup.

Project rows:

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|---|
| phase_margin_reset | ≥ 55 | 71.7 | 77.7 | 78.2 | 68.4 | deg |
| enc_operating_point_csa | -50 to 50 | -1.06 | 11.2 | 9.49 | -18 | mV |
| enc_operating_point_stage2 | -50 to 50 | -0.785 | -1.16 | -1.27 | -0.0208 | mV |
| enc_path_in | ≤ 1 | 0.000835 | 0.000111 | 0.000697 | 0.00918 | % |
| enc_path_reference | ≤ 1 | 6.92e-05 | 7.77e-06 | 5.23e-05 | 0.000913 | % |
| enc_path_compensation | ≤ 1 | 1.77e-06 | 2.03e-06 | 1.6e-06 | 2.78e-06 | % |
| enc_path_stage2 | ≤ 1 | 0.000109 | 1.51e-05 | 0.000489 | 0.00217 | % |
| enc_path_stage2_reference | ≤ 1 | 0.000108 | 1.41e-05 | 0.000488 | 0.00217 | % |
| startup_slow_ramp | ≤ 10 | 3.31 | 3.43 | 0 | 2.38 | us |
| startup_held_supply | ≤ 10 | 2.11 | 2.65 | 2.66 | 1.78 | us |
| settling_reset | ≤ 0.2 | 0.211 | 0.446 | 0.292 | 0.092 | % FS |
| settling_signal | ≤ 0.2 | 0.00536 | 0.00935 | 0.0452 | 0.00253 | % FS |
| overload_recovery | ≤ 0.2 | 0.0296 | 0.16 | 0.713 | 0.00669 | % FS |
| range_change | ≤ 0.2 | 0.0141 | 0.0191 | 0.0339 | 0.00777 | % FS |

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
| `make patterns` | the benches' phase and charge sources, the schedules, and the enc bench's probes |

While working, one bench runs at one corner with
`signoff sim signoff/bazca.toml BENCH --corner CORNER -j 1`. Rows with mismatch samples are run
at every corner given, so `--samples 0` leaves them out of a quick run of a transfer bench.

## Files

| Path | Content |
|---|---|
| `circuits/` | the four leaf blocks (`charge_amplifier`, `second_stage`, `sample_hold`, `bias`) and `channel`, the top level |
| `benches/` | ngspice testbenches, and `patterns/` with the seeded phase and charge sources and their generator |
| `bazca/` | raw-file reader, measurement code (gain fit, INL, settling, CDS-weighted ENC), post scripts, headroom target |
| `sizing/` | gm/ID and switch-table generators and their tables |
| `signoff/` | the sign-off configuration, its copy of the locked limits, and `pending` |
| `tests/` | pytest cases, inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review table, design failures, plots |
