# bantam-pixel

bantam-pixel is the analog front end of one hybrid pixel for a photon-counting
X-ray imager, designed on IHP SG13G2 with the 1.2 V sg13_lv devices. It
carries the FE65-P2 differential front end over to this process: a
straight-cascode charge preamplifier with Krummenacher constant-current
feedback and leakage compensation, an AC-coupled precomparator, a two-stage
comparator and a 5-bit trim DAC in every pixel. It is specified for at most
150 e- rms of noise at 100 fF of detector capacitance, from about 7 uW.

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

Every row of the specification runs on the drawn pixel in its column:
`pixel` is drawn in Magic, matched by LVS and extracted with its wiring
capacitance, `pixel_bias` (the foot of the column) stays a schematic, and
every line runs 14 mm up the column. The start-up, supply-step, neighbour
and current benches also hang the other 255 pixels, with all their
capacitors, on every line. The figures below come from `.ci/run` on a clean
clone of commit f4cbd9f with an empty HOME, which passed in 18 min 37 s on
8 cores (361 tests). The corners are
tt (1.2 V, 27 C), ss_cold (ss, 1.14 V, -40 C, passives wcs) and ff_hot (ff,
1.26 V, 85 C, passives bcs). The trim figures come from 30 fixed-seed
mismatch samples at tt. A far pixel has its VDD and VSS 10 mV inside the
foot's.

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| ENC, Cdet 100 fF (e- rms) | at most 150 | 120.3 | 102.6 | 131.4 | extracted | met |
| Threshold dispersion after trim (e- rms) | at most 80 | 30.3 | | | extracted | met |
| Time walk, 1.5 to 20 ke- at 1 ke- (ns) | at most 25 | 18.8 | 16.0 | 20.8 | extracted | met |
| Threshold shift, 10 nA at 85 C, 1.14 / 1.26 V (e-) | at most 100 | 9.4 / 15.6 | 3.1 / 3.1 | 9.4 / 3.1 | extracted | met |
| Phase margin, Cdet 20 / 100 fF (deg) | at least 55 | 96.1 / 93.1 | 93.0 / 90.7 | 99.6 / 94.9 | extracted | met |
| Supply current (uA) | at most 12 | 5.79 | | | extracted | met |
| Hit counting errors | 0 | 0 | 0 | 0 | extracted | met |
| Settling after a 10 us supply ramp from zero, loaded column (us) | at most 200 | 204.2 | 217.0 | 189.3 | extracted | missed at tt and ss_cold, listed |
| Model ToT error at 10 ke- (%) | at most 10 | 2.63 | 7.76 | 2.18 | model against extracted | met |
| Trim logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | RTL in Icarus | met |
| Trim logic setup / hold slack, slow and fast, 5% derate (ns) | at least 0 | 17.57 / 0.092 | | | routed | met |
| Trim logic routing violations | 0 | 0 | | | routed | met |
| Preamplifier current, foot / far pixel (uA) | 3.6 to 4.4 | 3.97 / 3.80 | 3.98 / 3.78 | 3.94 / 3.79 | extracted | met (project row) |
| Time walk at ss and 85 C, 1.14 / 1.26 V, foot / far pixel (ns) | at most 25 | | 22.6 / 23.9, 22.0 / 23.4 | | extracted | met (project row) |
| Time walk, far pixel (ns) | at most 25 | 20.1 | 16.9 | 22.2 | extracted | met (project row) |
| Settling after a 10 us supply ramp from zero, far pixel (us) | at most 200 | 214.6 | 220.6 | 173.1 | extracted | missed at tt and ss_cold, listed (project row) |
| HIT firings on 10 mV steps of the pixel's VDD, and of its VSS with the sensor's return | 0 | 0 | 0 | 0 | extracted | met (project row) |
| HIT firings of a quiet pixel on 20 and 100 ke- in its neighbour | 0 | 0 | 0 | 0 | two extracted | met (project row) |
| Test charge against the nominal (%) | at most 2 | 0.01 | 0.03 | 0.01 | extracted wiring | met (project row) |
| Threshold dispersion before trim (e- rms) | printed | 356.1 | | | extracted | |
| Trim DAC half range (e-) | printed | 1341 | | | extracted | 3.8 sigma of the untrimmed spread |
| ENC stretch (e- rms) | 100 | 120.3 | 102.6 | 131.4 | extracted | missed, gates nothing |
| Stable threshold (e-) | 600 | 812 | 728 | 865 | model and extracted ENC | missed, gates nothing |

`signoff` labels the pixel rows "on the schematic", because `pixel_bias`
(the column) is simulated from its schematic. Every pixel bench ran on the
extracted pixel: each command bench prints `pixel_extracted = 1`, and each
deck's netlist holds the pixel "extracted by Magic". The same run gave
SIGNOFF OPEN for `signoff/pixel.toml`, whose failing items (the start-up
rows and the planted fault `short_hold_cap`, which can catch nothing while
its row fails) are all in `signoff/pending`, and caught the planted faults
`wide_feedback_tail` and `majority_at_eight`. It gave SIGNOFF PASS for
`signoff/pixel_layout.toml`, with zero DRC errors, an LVS match, the ENC
row on the drawn pixel alone and the layout fault caught.

The bench `current` reads the preamplifier's current from the drain
current of its load device in the extracted netlist, and prints the
column's own current (16.2 uA at the foot, including the bench's bias
currents). The supply-step row steps
the pixel's VDD, and its VSS together with the sensor's return, by 10 mV
either way in 1 ns, with the column's lines and INJ held. Of the 20 mV
steps only a fall of VDD fires, at every corner, because the feedback tail
follows a lasting offset between the pixel's supply and the column's. A
step of the pixel's VSS against a held sensor return is signal, and
1.55 mV of it reaches 1 ke- at every corner (`vss_return_step_1ke_mv`), which is the
integrator's budget for ground steps between the sensor and the pixel. In
the neighbour row, VFBK, VREF and VTH at the quiet pixel moved by at most
74, 34 and 27 uV over the three corners. At the global setting that gives
a pixel at the foot 1 ke-, the far pixel's threshold lies between 995 and
1005 e- at every corner (`walk`, `threshold_at_foot_dvth_e`).

The test charge counts the 0.29 fF that the drawn INJ wiring adds between
INJ and IN. The leakage shift is found to 10 e- at each of its two
thresholds, at 85 C and at 1.14 and 1.26 V for each process.

The crossing corners (ss at 1.14 and 1.26 V and ff at 1.14 V, all at 85 C,
and the passives against the opposite transistors) are recorded in
`doc/crossings.rst`, with the walk over the whole supply and temperature
ranges.

The block benches are not rows of the sign-off. They run on the blocks'
schematics at the three corners (`signoff sim -j 3 signoff/pixel.toml
precomp_block feedback_block comparator_block --corner tt,ss_cold,ff_hot`,
commit 252eab1), and gave these figures.

| Block figure | Target | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Feedback low-pass time constant, 0 / 10 nA (us) | at least 10 | 36.6 / 22.5 | 32.3 / 19.3 | 30.3 / 19.7 |
| Baseline shift with 10 nA (mV) | about 30 | 48.8 | 41.5 | 57.6 |
| Current sourced into IN with 10 nA drawn out (nA) | +10 | +10.0 | +10.0 | +10.0 |
| ToT(10 ke-), 0 / 10 nA (ns) | about 110 / 160 | 153 / 203 | 161 / 234 | 164 / 219 |
| Precomparator high-pass time constant (us) | 20 to 60 | 24.6 | 21.4 | 25.9 |
| Precomparator differential gain | 2 to 4 | 2.44 | 2.28 | 2.50 |
| Undershoot at INP after 20 ke- (mV) | at most 5 | 0.25 | 0.22 | 0.29 |
| Tail margin, precomparator / comparator (V) | at least 0.1 | 0.49 / 0.35 | 0.42 / 0.12 | 0.58 / 0.58 |
| Comparator delay at 10 mV overdrive (ns) | at most 10 | 13.6 | 14.2 | 12.7 |
| Comparator delay difference, 10 to 100 mV (ns) | at most 10 | 9.5 | 9.6 | 8.9 |
| Comparator switching point against the mirror's balance (mV of input) | near 0 | -0.01 | 0.99 | -1.03 |

The comparator misses its delay target and the feedback its ToT and
baseline-shift targets. These are design targets below the specification's
rows, and `doc/design_notes.rst` gives the trade-offs.

## Trim search logic

`rtl/trim_search.sv` finds the trim codes of one column of pixels (32 by
default, set by the parameter `ROWS`) at 40 MHz, by successive approximation
from the MSB. When you pulse `start`, every code is set to 16, and after one
settling period the column receives 16 injections of the target charge, 10 us
apart. A pixel that fires on more than 8 of them still sits below the target,
so it keeps the trial bit, because a higher code raises its threshold. The
next bit is then tried with the same 16 injections. After the fifth bit,
806 us after the start, `busy` falls, `done` rises and `trim` holds the codes.
The `inject` strobe must be turned into the test charge by the column's pulse
source.

HIT is asynchronous and can be 10 ns wide, so the clock never samples it.
HIT sets a flag per pixel, on its rising edge or while it is already high.
The flag is cleared in the two cycles before each injection and is read
through a two-stage synchroniser 20 cycles after it. An injection adds at
most one count per pixel, so noise hits at a low trial threshold cannot wrap
the counter. A HIT stuck high ends at code 31 and a dead pixel at code 0.
The `hit` inputs reach only the asynchronous set of the flag flip-flops and
must be constrained as asynchronous inputs.

`reset_n` is asynchronous and its release is synchronised to `clk` by two
flip-flops. Reset sets every code to 16 and holds `inject`, `busy` and
`done` low. A reset in the middle of a search ends it, and the next start
begins again at the MSB. A start during a search also restarts it. Because a
search waits one whole period before its first injection, the injections
stay at least 10 us apart across a restart or a reset.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | 40 MHz clock. |
| reset_n | in | 1 | Asynchronous reset, active low. |
| start | in | 1 | One-cycle strobe, synchronous to `clk`, that starts a search from the MSB. |
| hit | in | ROWS | The pixels' HIT outputs, asynchronous. |
| inject | out | 1 | One-cycle strobe to the column's pulse source, once a period during a search. |
| busy | out | 1 | High from the start until the last bit is decided. |
| done | out | 1 | High from the end of a search until the next start or reset. |
| trim | out | 5 x ROWS | Trim codes, pixel n in `trim[5n+4:5n]`. They hold the trial code during a search. |

| Name | Value | Meaning |
|---|---|---|
| PERIOD | 400 cycles (10 us) | Spacing of the injections, and the settling time after a start. |
| INJECT_AT | 200 | Cycle of the period in which `inject` is high. |
| WINDOW | 20 cycles (500 ns) | From `inject` to the read of the synchronised flag. |
| INJECTIONS | 16 | Injections for each trial bit. |
| MAJORITY | 8 | The bit is kept where more hits than this are counted. |
| flag | 1 bit per pixel | Set by HIT, cleared before each injection. |
| sync_first, sync_second | 1 bit per pixel each | Synchroniser of the flag. |
| count | 5 bits per pixel | Hits counted for the trial bit, 0 to 16. |
| code | 5 bits per pixel | Trim code, 16 after reset. |
| phase, injection, trial, settling | 9, 4, 5 and 1 bits | Cycle of the period, injection of the bit, one-hot trial bit, first period after a start. |
| reset_chain | 2 bits | Reset synchroniser. |

The logic bench (`python3 -m pixelbench.logic`, the `logic` bench of
`signoff/pixel.toml`) compiles the RTL and `benches/logic/` with Icarus and
runs them in `$SIGNOFF_DIR`, or in a folder that you give it. The testbench
drives a column of 32 behavioural pixels with a 1000 e- test charge. Each
threshold is a base plus the code times 69 e-, plus Gaussian noise of 8 e-
rms from fixed seeds, and HIT fires after a delay that does not align with
the clock, for at least 10 ns. Every threshold, taken with its dither where
it has one, lies at least 4 sigma from the charge, so the code expected from
the model's own thresholds is exact. Most pixels are spread across the
codes. The others are a noisy pixel, a HIT stuck high, a dead pixel, and two
pixels whose threshold dithers so that they fire on exactly 8 and 9 of every
16 injections at one code. The noisy pixel gave up to 11 noise pulses in one
window at its lowest trial code, and 41 and 46 in the two searches between
the injections at trial codes where it must not keep the bit. The testbench
asserts reset before the first clock edge, runs a search, resets after 37
injections and runs a second search. `failures` counts the wrong codes and
failed checks, and `unknown_outputs` the output bits that are X or Z during
and after each reset.

`signoff sim signoff/pixel.toml logic` gave 0 failures (64 codes and 19
checks) and 0 unknown output bits after reset (commit d8f30be). The planted
fault `majority_at_eight` keeps the trial bit at exactly 8 hits. On a copy
with that patch (commit 4508bc8) the bench reported 2 failures, because the
8-of-16 pixel ended at code 20 instead of 19 in both searches.

`flow/run_flow.sh` takes the logic through the kit's stock OpenROAD flow for
ihp-sg13g2 (`$FLOW_HOME`), stage by stage, in `$SIGNOFF_DIR` or a folder you
give it, with the slow and fast Liberty corners, a 5% derate on both and a
0.1 ns hold margin (`flow/config.mk`, `flow/trim_search.sdc`). The `hit`
inputs reach only the asynchronous set of the flags, so the constraints bound
them with a 25 ns maximum delay and take them out of the hold checks, rather
than leaving them untimed. The script then reads each corner's worst setup
and hold slack and the routing violations from the flow's reports. The `flow`
bench runs it on two threads, because detailed routing can take another
path with another thread count. On commit d8f30be it took 425 s:

| Figure | Limit | Result | Worst corner |
|---|---|---|---|
| Setup slack (ns) | at least 0 | 17.57 | slow |
| Hold slack (ns) | at least 0 | 0.092 | fast |
| Routing violations | 0 | 0 | |

## Model

`model/pixel_fe.va` is a continuous-time Verilog-A model of the pixel with
no events, compiled by `make model` with OpenVAF and loaded by ngspice from
`build/model/pixel_fe.osdi` (`[spice] osdi` in `signoff/pixel.toml`). The
test charge moves onto Cf with a first-order rise, the feedback discharges
Cf with a tanh of OUT, the precomparator is linear with one pole, and the
comparator is a tanh stage with a lag that is longer when it falls. The
`model` bench (`python3 -m pixelbench.model`) takes every parameter from
simulations of the blocks at the corner, with the drawn pixel's wiring read
from its extraction, and prints the model's and the drawn pixel's ToT from 2
to 20 ke-, `tot_error_pct` at 10 ke-, the ENC and `stable_threshold_e`. The
datasheet lists the parameters and how each is found. The drawn pixel is
timed at its own 1 ke- setting, so that both run at the same threshold in
electrons. The planted fault `wide_feedback_tail` widens the feedback tail
of the schematic, which moves the model's discharge but not the drawn
pixel, and the CI run named under Results catches it.

## Layout

![The drawn pixel](doc/pixel_layout.png)

`make layout` draws the pixel into `build/layout/pixel.gds` from one Magic
script a block (`layout/*.tcl`) and `layout/pixel.tcl`, which places the
blocks and Cinj and wires them on Metal3 and Metal4. The MIM capacitors (Cf,
Cc, the low pass, the filters of VBP_CSA and VBP_FB to VDD and of the
cascode gate and the baseline to VSS) sit over the devices, and a VSS plane
on TopMetal1 covers the precomparator. The pixel
is 53.9 um x 30.25 um (1630 um2, against a target of 50 um x 30 um), with
zero DRC errors in the kit's KLayout deck and an LVS match in
`signoff/pixel_layout.toml`. The precomparator pair, the comparator pair and
the DAC's unit row carry dummies. IN enters at the bottom left, away from
HIT at the bottom right and the trim lines at the top. The column lines
(VTH and the ten bias lines) run the full height on Metal4.

The wiring capacitance of the main nets, summed from the netlist that
`signoff extract signoff/pixel_layout.toml pixel` extracted on commit
252eab1, is:

| Net | Extracted wiring (fF) |
|---|---|
| IN | 5.73 (0.29 of it to INJ, 0.46 to OUT and the preamplifier's drain) |
| OUT | 10.4 |
| OUTP, OUTN | 12.2, 11.5 |
| HIT | 0.9 |
| INJ | 1.78 |

INJ reaches Cinj on Metal5 with a VSS guard along IN, and the 0.29 fF that
remains between INJ and IN is counted into the benches' Cinj, so the test
charge is exact on the drawn pixel.

The pixel does not yet tile: the DAC's VDD rail and the trim pins reach its
top edge in Metal2, where a neighbour's bottom VSS rails would land.
`make layout-png` redraws the picture above from the GDS.

## Set-up and use

The project needs the tools of this machine: the `signoff` command, ngspice 45
and Magic with the IHP SG13G2 kit under `$PDK_ROOT`, OpenVAF, Icarus Verilog,
Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, KLayout, Python
3.11 with numpy, and a Python with the klayout module in `$PYTHON_EXE`. Two
commands do all the set-up and work:

| Command | What it does |
|---|---|
| `make` | Draws the pixel and simulates it at the typical corner, and prints its hit count and ToT for a burst of 300 e-, 2 ke-, 5 ke-, 20 ke- and 2 ke-. |
| `make test` | Draws the pixel, runs the unit tests of the measurement code and of the column fixture, prints `signoff/pending` and runs `signoff run` on `signoff/pixel.toml` and `signoff/pixel_layout.toml`. |

`.ci/run` installs scipy, pytest and matplotlib with pip (and klayout where
`$PYTHON_EXE` has none), checks that the tools above are there, and then
calls `make test`, which also compiles the model. These targets run outside
CI:

| Command | What it does |
|---|---|
| `make layout` | Draws `build/layout/pixel.gds`. |
| `make blocks` | Runs the block benches at the three corners. |
| `make crossings` | Runs the block and pixel benches at the crossing corners, and the trim bench at ss_cold. |
| `make noise-terms` | Splits the ENC at ff_hot by block, on the schematic. |
| `make layout-png` | Redraws `doc/pixel_layout.png`. |
| `make model` | Compiles `model/pixel_fe.va` into `build/model/pixel_fe.osdi`. |
| `make curves` | Runs the model, recovery, ENC against Cdet and trim benches and redraws the datasheet's curves in `doc/`. |

You can run one bench at one corner while you design:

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
| VBP_CSA, VCAS, VBP_FB, VBN_LP, VFBK, VBP_PC, VBP_CMP, VBP_DAC, VREF, VBR | bias | From `pixel_bias`, shared by a column. Inside the pixel, VBP_CSA and VBP_FB pass a high-resistance NMOS element to a MIM on the pixel's VDD, and the other VBP lines are decoupled to the pixel's VDD. VCAS and VFBK are filtered to the pixel's VSS in the precomparator (CAS for the cascode gate, BASE for the feedback and INN's Cc), and VREF and VTH reach the precomparator's inputs only through their high-resistance elements. Each pixel draws 0.3 to 0.7 nA into VFBK. |
| VDD, VSS | supply | 1.14 to 1.26 V. |

## Bias currents

`pixel_bias` stands for the column periphery at the foot of a column of 256
pixels and is not counted in the pixel current. The column fixture
(`benches/column_tb.spice`) drives it with these currents, which ramp with
the supply in the start-up run. A line that a column loads more than its
master can charge within the start-up limit has a driver: a master of k
copies of the pixel's device, fed k times the current of one copy, so every
pixel still sees its own device's gate voltage.

| Line | Current of one copy | k | Master |
|---|---|---|---|
| VBP_CSA | 4 uA out | 1 | PMOS diode, 1:1 to the preamp load |
| VCAS | 2 uA in | 1 | NMOS diode in strong inversion |
| VBP_FB | 30 nA out | 32 | PMOS diode, 1:1 to the feedback tail IK |
| VBN_LP | 15 nA in | 32 | replica of the feedback's low-pass element over its diode |
| VFBK | 4 uA in | 1 | rppd resistor, about 0.42 V |
| VBP_PC | 0.135 uA out | 8 | PMOS diode, 1:7 to the precomparator tail |
| VBP_CMP | 0.5 uA out | 4 | PMOS diode, 1:1.6 to the comparator's tail |
| VBP_DAC | 16.2 nA out | 64 | PMOS diode, four DAC units (4 nA each) |
| VBR, VREF | 5 nA in | 64 | follower replica of the precomparator's input elements, held at ground for about 70 us after power-up |
| power-up hold | 2.5 nA out | 1 | its own PMOS master, which times the hold |

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | One SPICE subcircuit a block, and `pixel.spice`, which wires them and holds Cinj. |
| `layout/` | One Magic script a block, `pixel.tcl`, which assembles them, and the KLayout steps that add EXTBlock and draw the picture. |
| `benches/` | ngspice decks, the column and block fixtures and the pixel's place in them, and the Icarus testbench of the logic (`benches/logic/`). |
| `model/` | The Verilog-A model of the front end. |
| `rtl/` | The trim search logic. |
| `flow/` | The OpenROAD flow script of the trim search logic, its configuration and constraints. |
| `pixelbench/` | Python threshold, walk, leakage, supply-step, trim, recovery and model benches, run by `signoff` as command benches, the logic and flow benches, and the ENC split by block. |
| `signoff/` | The configurations, the locked limits (exact copies), the crossing corners and the pending list. |
| `tests/` | Unit tests of the measurement code and the fixture; `tests/cases/` holds the inputs written for them, and `tests/faults/` the planted faults. |
| `doc/` | Datasheet with its curves and the script that draws them, design review, design notes, crossing corners and the layout picture. |

## Status

Every part of the specification is built, and the pixel works in a column
of 256 with its neighbours. Every locked row and every project row is met
at every corner, except the start-up of the column and of its far pixel at
tt and ss_cold (204 to 221 us against 200 us), and the two stretch rows
(ENC 100 e-, stable threshold 600 e-), which are printed and gate nothing.
`signoff/pending` lists the start-up rows, the planted fault
`short_hold_cap`, which can catch nothing while its row fails, two cases
found at the crossing corners (the start-up at 85 C and the trim range at
ss_cold) and the tile with its bump landing, its rails and the 2 x 2 array,
which is planned and not drawn yet.
