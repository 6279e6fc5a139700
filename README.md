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

RESULTS_TABLE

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
