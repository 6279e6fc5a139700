# bantam-pixel

bantam-pixel is the analog front end of one hybrid pixel for a photon-counting
X-ray imager, designed on IHP SG13G2 with the 1.2 V sg13_lv devices. It
carries the FE65-P2 differential front end over to this process: a
straight-cascode charge preamplifier with Krummenacher constant-current
feedback and leakage compensation, an AC-coupled precomparator, a two-stage
comparator and a 5-bit trim DAC in every pixel. Its main figure is 150 e- rms
of noise at 100 fF of detector capacitance from about 7 uW.

```
            Cinj                         Cc   +-----------+        +------------+
  INJ ----||----+                  +----||----| precomp   |--OUTP--| comparator |--> HIT
                |   +--------+     |          | PMOS pair |--OUTN--| pair + CS  |
  IN (bump) ----+---| csa    |-OUT-+   VREF ~~| NMOS diode|        | + inverter |
  Cdet, Ileak   |   | Cf     |    VTH ~~~~~~~~| loads     |        +------------+
  (out of IN)   |   +--------+   VFBK --||----|           |
                +---| feedback |<-OUT         +-----------+
                    | Krummen. |                  ^   ^
                    +----------+             trim_dac (TRIM4..0)
                 pixel_bias (column) --> every bias line
```

The sensor delivers electrons, so a hit makes OUT rise. The feedback
discharges Cf with a constant (IK - Ileak)/2 and sources the sensor's leakage
into IN, so HIT stays high for a time over threshold (ToT) that grows with the
charge. The threshold is the bench voltage dVTH between VTH and VREF, and the
trim code moves each pixel's own threshold.

## Results

All figures are from the transistor schematic with estimated wire loads. The
layout, the model and the trim logic are not built yet (see Status).

Every figure below comes from one `signoff run signoff/pixel.toml` (through
`make test`) on a clean clone of commit 0ae01f3, which took 6 min 3 s on
8 cores. The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.14 V, -40 C, passives
wcs) and ff_hot (ff, 1.26 V, 85 C, passives bcs). The trim figures come from 30
fixed-seed mismatch samples at tt.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| ENC, Cdet 100 fF (e- rms) | at most 150 | 126.1 | 105.1 | 139.5 | met |
| Threshold dispersion after trim (e- rms) | at most 80 | 21.1 | | | met |
| Time walk, 1.5 to 20 ke- at 1 ke- (ns) | at most 25 | 17.8 | 15.1 | 19.9 | met |
| Threshold shift, 10 nA at 85 C, 1.14 / 1.26 V (e-) | at most 100 | 9.4 / 9.4 | 3.1 / 9.4 | 9.4 / 9.4 | met |
| Phase margin, Cdet 20 / 100 fF (deg) | at least 55 | 94.6 / 84.5 | 93.5 / 84.5 | 95.9 / 85.1 | met |
| Supply current (uA) | at most 12 | 5.22 | | | met |
| Hit counting errors | 0 | 0 | 0 | 0 | met |
| Settling after the supply ramp (us) | at most 200 | 91.5 | 95.1 | 73.7 | met |
| Model ToT error at 10 ke- (%) | at most 10 | | | | open, no model yet |
| Trim logic bench, reset, slack and routing | 0 failures, no negative slack | | | | open, no logic yet |
| Threshold dispersion before trim (e- rms) | printed | 207.3 | | | |
| Trim DAC half range (e-) | printed | 1083 | | | 5.2 sigma of the untrimmed spread |
| ENC stretch (e- rms) | 100 | 126.1 | 105.1 | 139.5 | missed, gates nothing |
| Stable threshold (e-) | 600 | | | | not measured, no model yet |

The threshold shift is found to 10 e- at each of its two thresholds, so a
shift of 9.4 e- means one search step. The trim bench took 57 to 85 s of CPU a
sample (mean 66 s). The same run gave ToT(10 ke-) at 85 C of 190 to 253 ns
with no leakage and 248 to 356 ns with 10 nA.

The block benches are not rows of the sign-off. `make blocks` runs them at
the three corners (41 s on 8 cores), and gave these figures on the schematic.

| Block figure | Target | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Feedback low-pass time constant, 0 / 10 nA (us) | at least 10 | 36.7 / 22.8 | 32.5 / 19.7 | 30.3 / 20.0 |
| Baseline shift with 10 nA (mV) | about 30 | 48.8 | 41.5 | 57.8 |
| Current sourced into IN with 10 nA drawn out (nA) | +10 | +10.0 | +10.0 | +10.0 |
| ToT(10 ke-), 0 / 10 nA (ns) | about 110 / 160 | 152 / 205 | 161 / 234 | 162 / 221 |
| Precomparator high-pass time constant (us) | 20 to 60 | 43.9 | 40.5 | 35.2 |
| Precomparator differential gain | 2 to 4 | 2.41 | 2.17 | 2.51 |
| Undershoot at INP after 20 ke- (mV) | at most 5 | 0.14 | 0.11 | 0.21 |
| Tail margin, precomparator / comparator (V) | at least 0.1 | 0.55 / 0.36 | 0.47 / 0.16 | 0.64 / 0.58 |
| Comparator delay at 10 mV overdrive (ns) | at most 10 | 17.4 | 17.8 | 16.2 |
| Comparator delay difference, 10 to 100 mV (ns) | at most 10 | 11.8 | 11.8 | 11.0 |

The comparator misses its delay targets and the feedback its ToT and
baseline-shift targets. These are design targets below the specification's
rows, which are met (`doc/design_notes.rst` gives the trade-offs).

## Set-up and use

The project needs the tools of this machine: the `signoff` command, ngspice 45
with the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3.11 with numpy. Two
commands do all the set-up and work:

| Command | What it does |
|---|---|
| `make` | Simulates the whole pixel at the typical corner and prints its hit count and ToT for a burst of 300 e-, 2 ke-, 5 ke-, 20 ke- and 2 ke-. |
| `make test` | Runs the unit tests of the measurement code, prints `signoff/pending` and runs `signoff run` on every configuration in `signoff/`. |

`.ci/run` installs scipy, pytest and matplotlib with pip and then calls
`make test`. You can run one bench at one corner while you design:

```
signoff sim signoff/pixel.toml noise --corner ss_cold
```

`signoff` is the project's sign-off. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is
listed in `signoff/pending`, which CI prints.

## Ports of `pixel`

| Port | Kind | Function |
|---|---|---|
| IN | analog in | Bump to the sensor. Electrons arrive here, and the sensor's leakage is drawn out of it. |
| INJ | analog in | Test charge. It rests high, and a falling step of dV injects Cinj times dV of electrons. Cinj is a 1.8 um x 1.8 um cap_cmim (5.1 fF at typical). |
| HIT | digital out | High while the signal is above threshold. Load: one kit flip-flop input. |
| TRIM4..TRIM0 | digital in | Static trim code, TRIM4 is the MSB. A higher code raises the threshold. Code 16 is the untrimmed setting. |
| VTH | analog in | VREF plus the global threshold voltage dVTH. |
| VBP_CSA, VCAS, VBP_FB, VBN_LP, VFBK, VBP_PC, VBP_CMP, VBP_DAC, VREF, VBR | bias | From `pixel_bias`, shared by a column. |
| VDD, VSS | supply | 1.14 to 1.26 V. |

## Bias currents

`pixel_bias` stands for the column periphery and is not counted in the pixel
current. The testbench fixture (`benches/pixel_tb.spice`) drives it with these
currents.

| Line | Current | Master |
|---|---|---|
| VBP_CSA | 4 uA out | PMOS diode, 1:1 to the preamp load |
| VCAS | 2 uA in | NMOS diode in strong inversion |
| VBP_FB | 30 nA out | PMOS diode, 1:1 to the feedback tail IK |
| VBN_LP | 15 nA in | replica of the feedback's low-pass element over its diode |
| VFBK | 4 uA in | rppd resistor, about 0.42 V |
| VBP_PC | 0.1 uA out | PMOS diode, 1:7 to the precomparator tail |
| VBP_CMP | 0.5 uA out | PMOS diode, 1:1 to the comparator's tail and load |
| VBP_DAC | 12 nA out | PMOS diode, four DAC units (3 nA each) |
| VBR, VREF | 2.9 nA in | follower replica of the precomparator's input elements, with a power-up hold |

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | One SPICE subcircuit a block, and `pixel.spice`, which wires them and holds Cinj and the wire loads. |
| `benches/` | ngspice decks and the shared testbench fixture. |
| `pixelbench/` | Python threshold, walk, leakage and trim searches, run by `signoff` as command benches. |
| `signoff/` | The configuration, the locked limits (an exact copy) and the pending list. |
| `tests/` | Unit tests of the measurement code and the fixture; `tests/cases/` holds the inputs written for them. |
| `doc/` | Design review and design notes. |

## Status

The pixel is a first cut on transistors. `signoff/pending` lists what is not
built yet: the drawn pixel and its extracted rows, the Verilog-A model, the
trim search logic, the planted faults, the datasheet and the recorded runs at
the crossing corners. The rows that depend on them stay open until then.
