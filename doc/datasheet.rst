bantam-pixel datasheet
======================

bantam-pixel is the analog front end of one pixel of a hybrid pixel detector
for photon-counting X-ray imaging, on IHP SG13G2 with the 1.2 V sg13_lv
devices. The sensor is bump-bonded to IN and delivers electrons. Each hit
gives one HIT pulse, which rises when the signal crosses the pixel's
threshold and stays high for a time over threshold (ToT) that grows with the
charge. You count the HIT pulses, and can read their width for the energy.
The pixel draws 5.8 uA at typical conditions (6.9 uW at 1.2 V, run A of the
results below), holds 150 e- rms of noise or less at 100 fF of detector
capacitance, works in a column of 256 with its neighbours, and measures
53.9 um x 30.25 um.

The front end carries the FE65-P2 differential front end over to this
process. Its feedback is a Krummenacher network, which discharges the
preamplifier with a constant current and sources the sensor's leakage, so
the ToT is close to linear in the charge and the baseline holds with up to
10 nA of leakage.

Block diagram
-------------

::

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

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Block
     - Budget
     - Function
   * - Preamplifier (``csa``)
     - 4.0 uA
     - Straight cascode with a 4.1 fF cap_cmim feedback capacitor. The input
       device runs in weak inversion for the most gm per current.
   * - Feedback (``feedback``)
     - 0.2 uA
     - Krummenacher pair with a 30 nA tail. A hit is discharged at up to
       (IK - Ileak)/2, about 15 nA, and the compensation mirror sources the
       leakage through a 30 us low pass.
   * - Precomparator (``precomp``)
     - 1.0 uA with the DAC
     - AC-coupled PMOS pair with NMOS diode loads and a gain of 2.3 to 2.5.
       The pair's tail takes 0.84 uA and the DAC 0.13 uA at tt.
       One input follows OUT, the other the baseline, and their
       high-resistance bias elements hold VREF and VTH with a high pass of
       about 20 us. It also holds the filters that tie the cascode gate
       and the baseline to the pixel's own VSS.
   * - Trim DAC (``trim_dac``)
     - in the precomparator's
     - 5-bit binary current DAC that steers each unit to OUTP or OUTN.
   * - Comparator (``comparator``)
     - 1.0 uA
     - Differential pair with a mirror load (0.8 uA), a common-source stage
       that switches at the mirror's balance (0.2 uA while HIT is high) and
       a minimum inverter that drives HIT.

The low-pass and high-pass time constants and the precomparator's gain come
from the block benches on the schematic blocks at the three corners (commit
252eab1), and the block currents from a scratch idle transient of the drawn
pixel at tt on the same commit, which read the tail's and the DAC units'
drain currents.

Operation
---------

The column periphery (``pixel_bias``) turns ten bias currents into the bias
lines of every pixel in the column. You set the global threshold with the
voltage dVTH between VTH and VREF. At typical conditions, 1 ke- needs about
12 mV (walk bench, run A of the results). The trim code of each pixel moves
its own threshold: code 16 is the untrimmed setting, and a higher code
raises the threshold by about 87 e- a step (run A). The trim search logic finds
the codes of a column (see "Trim search logic" below).

A falling step on INJ injects a test charge of Cinj times the step. Cinj is
5.1 fF at typical, and the drawn INJ wiring adds 0.29 fF, which you must
count too. INJ must rest high and return on a ramp of 10 us or more, so that
the opposite charge stays under 0.3 nA.

HIT rises about 10 ns after 20 ke- and about 29 ns after 1.5 ke- at a 1 ke-
threshold at tt (run A), and stays high for roughly 95 ns at 2 ke- and
310 ns at 20 ke- (the ``model`` bench of run A). A large hit leaves the threshold slightly raised for
tens of microseconds (`Recovery after a large hit`_). With sensor leakage
the discharge current falls to (IK - Ileak)/2, so the ToT at 10 ke- grows
by 33 to 45% at 10 nA (``feedback_block`` on the schematic blocks, commit
252eab1), while the threshold moves by 15.6 e- at most.

After the supplies and bias currents ramp up from zero in 10 us, as the
start-up bench runs them, a pixel at the foot of a column of 256 settles in
189 to 217 us, and the far pixel in 173 to 221 us (run A). That misses the
start-up limit of 200 us at tt and ss_cold. A slower supply ramp takes
longer, and no bench of the project runs one. With a 200 us ramp at
ss_cold, a scratch run on the full column showed HIT high, and hits
missed, for several hundred microseconds after the ramp.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - Port
     - Kind
     - Function
   * - IN
     - analog in
     - Bump to the sensor. Electrons arrive here, and the sensor's leakage
       is drawn out of it (up to 10 nA).
   * - INJ
     - analog in
     - Test charge. It rests high, and a falling step of dV injects
       (Cinj + 0.29 fF) times dV of electrons.
   * - HIT
     - digital out
     - High while the signal is above threshold. Load: one kit flip-flop
       input.
   * - TRIM4..TRIM0
     - digital in
     - Static trim code, TRIM4 is the MSB. Code 16 is untrimmed, and a
       higher code raises the threshold.
   * - VTH
     - analog in
     - VREF plus the global threshold voltage dVTH.
   * - VBP_CSA, VCAS, VBP_FB, VBN_LP, VFBK, VBP_PC, VBP_CMP, VBP_DAC, VREF,
       VBR
     - bias
     - From ``pixel_bias``, shared by a column of 256. VBP_CSA and VBP_FB
       pass a high-resistance NMOS element to a MIM on the pixel's own VDD,
       and the other VBP lines are decoupled to the pixel's VDD. VCAS and
       VFBK are filtered to the pixel's own VSS, and VREF and VTH reach the
       precomparator's inputs only through their high-resistance elements.
   * - VDD, VSS
     - supply
     - 1.14 to 1.26 V.

Bias currents
-------------

``pixel_bias`` sits at the foot of a column of 256 pixels and drives every
bias line through 14 mm of Metal4. A line that the column loads more than
its master can charge within the start-up limit has a driver: a master of
k copies of the pixel's device, fed k times the current of one copy, so
that every pixel sees its own device's gate voltage. The column draws
15.6 uA in all at the foot, including the bench's bias currents
(``current``).

.. list-table::
   :header-rows: 1
   :widths: 20 18 8 54

   * - Line
     - Current of one copy
     - k
     - Master in ``pixel_bias``
   * - VBP_CSA
     - 4 uA out
     - 1
     - PMOS diode, 1:1 to the preamplifier load
   * - VCAS
     - 2 uA in
     - 1
     - NMOS diode in strong inversion
   * - VBP_FB
     - 30 nA out
     - 32
     - PMOS diode, 1:1 to the feedback tail IK
   * - VBN_LP
     - 15 nA in
     - 32
     - replica of the feedback's low-pass element
   * - VFBK
     - 4 uA in
     - 1
     - rppd resistor, about 0.42 V
   * - VBP_PC
     - 0.135 uA out
     - 8
     - PMOS diode, 1:7 to the precomparator tail
   * - VBP_CMP
     - 0.5 uA out
     - 4
     - PMOS diode, 1:1.6 to the comparator's tail
   * - VBP_DAC
     - 16.2 nA out
     - 64
     - PMOS diode, four DAC units of 4 nA
   * - VBR, VREF
     - 5 nA in
     - 64
     - follower replica of the precomparator's input elements, held at
       ground for about 70 us after power-up
   * - Power-up hold
     - 2.5 nA out
     - 1
     - a PMOS master of its own, which times the hold

Results
-------

The table holds the specification's rows and the project's rows for the
pixel in its column, at the three corners: tt (1.2 V, 27 C), ss_cold (ss,
1.14 V, -40 C) and ff_hot (ff, 1.26 V, 85 C). "Drawn" means the extracted
layout of the pixel with its wiring capacitance, and the column
(``pixel_bias``) is its schematic. Every line runs 14 mm from the foot, and
the settling, supply-step, neighbour and current rows also hang the other
255 pixels on every line. A far pixel has its VDD and VSS 10 mV inside the
foot's, where the bias lines are made.

.. list-table::
   :header-rows: 1
   :widths: 34 12 9 9 9 12 15

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - From
     - Run
   * - ENC, Cdet 100 fF (e- rms)
     - at most 150
     - 120.3
     - 102.6
     - 131.4
     - drawn, .noise
     - A
   * - Threshold dispersion after trim (e- rms)
     - at most 80
     - 30.3
     -
     -
     - drawn, 30 samples
     - A
   * - Threshold dispersion before trim (e- rms)
     - printed
     - 356.1
     -
     -
     - drawn, 30 samples
     - A
   * - Time walk, 1.5 to 20 ke- at 1 ke- (ns)
     - at most 25
     - 18.8
     - 16.0
     - 20.8
     - drawn
     - A
   * - Time walk at ss and 85 C, 1.14 / 1.26 V, foot / far pixel (ns)
     - at most 25
     -
     - 22.6 / 23.9, 22.0 / 23.4
     -
     - drawn
     - A
   * - Time walk, far pixel (ns)
     - at most 25
     - 20.1
     - 16.9
     - 22.2
     - drawn
     - A
   * - Threshold shift, 10 nA at 85 C, 1.14 / 1.26 V (e-)
     - at most 100
     - 9.4 / 15.6
     - 3.1 / 3.1
     - 9.4 / 3.1
     - drawn
     - A
   * - Preamplifier phase margin, Cdet 20 / 100 fF (deg)
     - at least 55
     - 96.1 / 93.1
     - 93.0 / 90.7
     - 99.6 / 94.9
     - drawn
     - A
   * - Supply current (uA)
     - at most 12
     - 5.79
     - 5.73
     - 5.81
     - drawn
     - A
   * - Preamplifier current, foot / far pixel (uA)
     - 3.6 to 4.4
     - 3.97 / 3.80
     - 3.98 / 3.78
     - 3.94 / 3.79
     - drawn
     - A
   * - Hit counting errors in a burst
     - 0
     - 0
     - 0
     - 0
     - drawn
     - A
   * - Settling after a 10 us supply ramp from zero in a column, foot / far pixel (us)
     - at most 200
     - 204 / 215, missed
     - 217 / 221, missed
     - 189 / 173
     - drawn
     - A
   * - HIT firings on 10 mV steps of the pixel's VDD, and of its VSS with the sensor's return
     - 0
     - 0
     - 0
     - 0
     - drawn
     - A
   * - HIT firings of a quiet pixel on 20 and 100 ke- in its neighbour
     - 0
     - 0
     - 0
     - 0
     - two drawn
     - A
   * - VSS step against the sensor's return that reaches 1 ke- (mV)
     - printed
     - 1.55
     - 1.55
     - 1.55
     - drawn
     - A
   * - Model ToT error at 10 ke- (%)
     - at most 10
     - 2.63
     - 7.76
     - 2.18
     - model against drawn
     - A
   * - Stable threshold (e-), stretch
     - 600
     - 812
     - 728
     - 865
     - model and drawn ENC
     - A
   * - Threshold shift 5 us after 20 ke- (e-)
     - design budget 200
     - 112
     - 123
     - 121
     - drawn
     - E
   * - Trim logic failures, unknown outputs after reset
     - 0, 0
     - 0, 0
     -
     -
     - RTL in Icarus
     - A
   * - Trim logic setup / hold slack, slow and fast, 5% derate (ns)
     - at least 0
     - 17.57 / 0.092
     -
     -
     - routed netlist
     - A
   * - Trim logic routing violations
     - 0
     - 0
     -
     -
     - routed netlist
     - A

The runs:

* A: ``.ci/run`` on a clean clone of commit f4cbd9f with an empty HOME
  (``make test``, both configurations), 18 min 37 s on 8 cores.
* D: ``signoff sim signoff/pixel.toml model`` at the three corners and
  ``signoff sim signoff/pixel.toml trim --corner tt`` (30 samples), on
  commit 252eab1, whose circuits and benches are those of run A.
* E: ``signoff sim signoff/pixel.toml recovery`` at the three corners, on
  the same commit.

The ENC misses the specification's stretch figure of 100 e- at every
corner, and the stable threshold its stretch figure of 600 e-. Neither
gates a release.

Curves
------

The curves are drawn by ``doc/curves.py`` from the run folders that the
runs of ``make curves`` leave, and the layout by ``layout/plot.py`` through
``make layout-png``. They come from runs D and E of the results and from
the ENC run named below, all on the circuits of run A. The target stops
after its model run while a row of that run is missed, so its runs were
started one by one with the same commands.

ToT against charge
~~~~~~~~~~~~~~~~~~

.. figure:: tot_charge.png

   ToT against charge, drawn pixel (solid) and model (dashed)

Both are timed at their own 1 ke- setting. The model follows the drawn
pixel within 2 to 8% at 10 ke- and within 5 to 10% at 20 ke-, but falls 11
to 14% short at 2 ke-, where the precomparator's lag after a small pulse is
longer than its small-signal pole (`Model`_).

S-curves and the stable threshold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. figure:: scurves.png

   S-curves at a 1 ke- threshold, and at the stable threshold at tt

An S-curve is the hit probability against the injected charge. It is computed
from the model's threshold and the ENC of the drawn pixel through an error
function, 0.5 erfc((T - Q) / (sqrt(2) ENC)). The stable threshold is the
lowest mean threshold at which a pixel 3 x 80 e- below the mean still fires
on noise with a probability under 1e-6 per 25 ns, that is the S-curve at zero
charge. It is 240 e- plus 4.75 times the ENC: 812, 728 and 865 e- at tt,
ss_cold and ff_hot, above the specification's stretch figure of 600 e-.
Note that the model reaches 1 ke- at a lower dVTH than the drawn pixel (9.5
against 11.7 mV at tt), so the dVTH that it gives for the stable threshold
sits about 2 mV low for the pixel.

Threshold distribution before and after trim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. figure:: threshold_trim.png

   Thresholds of 30 mismatch samples at tt, untrimmed and trimmed

Each of 30 fixed-seed mismatch samples of the drawn pixel at tt was searched
for its untrimmed threshold (code 16), its thresholds at codes 0 and 31, its
code for 1 ke- and its trimmed threshold, each to 10 e-. The untrimmed spread
is 356.1 e- rms and the trimmed spread 30.3 e- rms, against the
specification's 80 e-. The trim's half range is 1341 e-, 3.8 times the
untrimmed spread, so one step is 87 e-, and its quantisation alone gives
about 25 e- rms. These figures come from run A, and the picture from run
D, which gave the same figures.

ENC against detector capacitance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. figure:: enc_cdet.png

   ENC against Cdet, drawn pixel

The ENC grows by 0.17 to 0.25 e- per fF of detector capacitance. At zero
Cdet 88 to 109 e- remain, mostly the feedback's parallel noise, which does
not fall with Cdet. The specification's 150 e- applies at 100 fF, and at
200 fF the ENC reaches 159 e- at ff_hot. The figures come from ``signoff sim
-j 2 signoff/pixel.toml noise --corner tt,ss_cold,ff_hot --at
cdet=0f,50f,100f,150f,200f`` on commit 252eab1, with the circuits of run A.

.. list-table::
   :header-rows: 1

   * - Cdet (fF)
     - 0
     - 50
     - 100
     - 150
     - 200
   * - ENC at tt (e- rms)
     - 101.6
     - 109.6
     - 120.3
     - 131.7
     - 143.3
   * - ENC at ss_cold (e- rms)
     - 87.7
     - 94.0
     - 102.6
     - 112.0
     - 121.6
   * - ENC at ff_hot (e- rms)
     - 109.3
     - 118.8
     - 131.4
     - 145.0
     - 158.5

Recovery after a large hit
~~~~~~~~~~~~~~~~~~~~~~~~~~

.. figure:: recovery.png

   Threshold shift and ToT of 2 ke- after a 20 ke- hit, drawn pixel

A large hit raises the threshold that the hits after it see. The
precomparator's high pass undershoots when OUT returns, and the feedback's
low-pass node drifts while OUT is high. After 20 ke- the shift of a 1 ke-
threshold is largest near 5 us, 112 to 123 e-, within the 200 e- that the
design allows 5 us after such a hit. It is still 92 to 98 e- at 10 us, and
by 50 us the threshold sits 21 to 25 e- below its value with no hit. A 2 ke-
hit 5 us after the large one is 8 to 9% shorter than with no hit before it.

.. list-table::
   :header-rows: 1

   * - Delay after 20 ke- (us)
     - 2
     - 5
     - 10
     - 20
     - 50
   * - Shift at tt (e-)
     - 78
     - 112
     - 97
     - 34
     - -21
   * - Shift at ss_cold (e-)
     - 72
     - 123
     - 98
     - 15
     - -25
   * - Shift at ff_hot (e-)
     - 78
     - 121
     - 92
     - 22
     - -22
   * - ToT of 2 ke- at tt (ns), 93.3 with no hit
     - 88.5
     - 86.0
     - 87.1
     - 91.3
     - 94.7

The ``recovery`` bench sets dVTH for a 1 ke- threshold at its corner, finds
the threshold of a test charge injected 2 to 50 us after 20 ke- to 10 e-, and
subtracts the threshold found in the same testbench with no hit before it.
INJ rests high, and both charges are 1 ns falling edges. The figures come
from ``signoff sim -j 3 signoff/pixel.toml recovery --corner
tt,ss_cold,ff_hot`` on the circuits of run A (run E), with no leakage.

Layout
~~~~~~

.. figure:: pixel_layout.png

   The drawn pixel, 53.9 um x 30.25 um

The pixel is drawn in Magic from the kit's device generators and cap_cmim,
with zero DRC errors and an LVS match. The MIM capacitors sit over the
devices. IN enters at the bottom left, away from HIT at the bottom right and
from the trim lines at the top, and the column lines run the full height on
Metal4. A VSS plane on TopMetal1 covers the precomparator, and the filter
capacitors of the cascode gate and the baseline sit along the top edge. The
pixel does not tile yet: the DAC's VDD rail and the trim pins reach its top
edge in Metal2.

Model
-----

``model/pixel_fe.va`` is a continuous-time Verilog-A model of the pixel,
compiled by OpenVAF (``make model``) and loaded by ngspice as
``build/model/pixel_fe.osdi``. It has no events. Its ports are IN, where
the current drawn out is the test charge, dVTH as a voltage, and HIT.

* The test charge lands on IN and moves onto Cf with a first-order rise of
  ``tau_rise``.
* The feedback discharges Cf with ``i_discharge`` tanh(OUT / ``v_width``),
  OUT taken above its rest.
* The precomparator gives ``gain`` (OUT - ``v_threshold`` -
  ``threshold_per_dvth`` dVTH), through one pole of ``tau_precomparator``.
* The comparator follows tanh of that over ``v_linear`` with a lag of
  ``tau_on`` when it rises and ``tau_off`` when it falls, and drives HIT.

The ``model`` bench takes every parameter from block simulations at the
corner, with the drawn pixel's wiring capacitance read from its extraction,
and never from the pixel's own ToT. The values below come from run D.

.. list-table::
   :header-rows: 1
   :widths: 25 45 10 10 10

   * - Parameter
     - From
     - tt
     - ss_cold
     - ff_hot
   * - ``cf`` (fF)
     - Charge per volt that the DC discharge law removes along the
       preamplifier's own 10 ke- pulse, from its peak to 10% of it
     - 5.59
     - 6.10
     - 5.36
   * - ``tau_rise`` (ns)
     - Fit of the preamplifier's transimpedance with 100 fF on IN
     - 10.4
     - 8.5
     - 12.1
   * - ``i_discharge`` (nA)
     - Fit of a DC sweep of the feedback's current against OUT - VFBK,
       with IN and the low-pass node held at rest
     - 14.9
     - 12.6
     - 15.0
   * - ``v_width`` (mV)
     - The same fit
     - 129
     - 92
     - 148
   * - ``gain``
     - Precomparator's gain from OUT to OUTP - OUTN at 1 MHz
     - 1.60
     - 1.48
     - 1.61
   * - ``tau_precomparator`` (ns)
     - One-pole fit of the same gain up to 30 MHz
     - 9.3
     - 7.5
     - 10.8
   * - ``v_threshold`` (mV)
     - OUT ramps at 100 and 50 mV/us through the precomparator, DAC and
       comparator, extrapolated to zero rate
     - -0.7
     - 0.4
     - -3.5
   * - ``threshold_per_dvth``
     - The same ramps at two dVTH
     - 1.60
     - 1.57
     - 1.69
   * - ``v_linear`` (mV)
     - Fit of the comparator's delays at 10 and 100 mV of overdrive
     - 59.2
     - 53.4
     - 62.1
   * - ``tau_on``, ``tau_off`` (ns)
     - The same fit, rising and falling
     - 7.7, 16.4
     - 8.0, 16.7
     - 7.3, 16.4

The model's ToT at 10 ke- is 2 to 8% short of the drawn pixel's, each at
its own 1 ke- setting (run D). It does not model the leakage, the trim
code, the high pass or the noise. It fires at a dVTH about 2 mV lower than
the drawn pixel for the same threshold, and its 2 ke- ToT is 11 to 14%
short,
because the drawn pixel's precomparator lags a small pulse by more than the
one pole fitted to the precomparator block.

Trim search logic
-----------------

``rtl/trim_search.sv`` finds the trim codes of a column of 32 pixels at
40 MHz by successive approximation from the MSB, with 16 injections of the
target charge a bit, 10 us apart. A pixel keeps its trial bit when more than
8 of them fire it. HIT is never sampled by the clock: it sets a flag per
pixel, which is cleared before each injection and read through a two-stage
synchroniser 500 ns after it. A search takes 806 us. The overview of the
project (section "Trim search logic") has its ports and registers.

In Icarus the logic finds every code of 32 behavioural pixels with spread
thresholds, a pixel that fires on noise, a HIT stuck high (code 31), a dead
pixel (code 0) and two pixels that fire on exactly 8 and 9 of 16 injections,
and leaves no output unknown after a reset in the middle of a search. The
kit's stock OpenROAD flow routes it with no violation and positive slack at
the slow and fast corners with a 5% derate (run A).

Changes from the 65 nm original
-------------------------------

The front end follows the FE65-P2 differential front end, as described in the
FE65-P2 talk slides on the RD53 65 nm pixel prototype (TWEPP 2017, slides
"Analog Front-End", "Analog Versions", "Diff. Front-End Schematic" and
"Threshold Performance"). These are the changes and the reason for each.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Part
     - FE65-P2
     - bantam-pixel, and why
   * - Process and supply
     - 65 nm CMOS
     - IHP SG13G2 with the 1.2 V sg13_lv devices, the product's process.
       Every device is resized for it, and the input device runs in weak
       inversion, where 4 uA gives about 100 uS.
   * - Feedback capacitance
     - Two switchable capacitors per variant (Cf0/Cf1 of 3.36/4.99 or
       5.15/7.76 fF)
     - One fixed cap_cmim of 4.1 fF. Switching the small capacitor in gave
       no or only a minor improvement of the ToT dispersion in the original,
       and a fixed capacitor keeps switches and their leakage off IN.
   * - Feedback current
     - Global setting through an 8-bit DAC
     - A column bias current of 30 nA for the Krummenacher tail. The X-ray
       sensor draws up to 10 nA of leakage, and the discharge is
       (IK - Ileak)/2, so IK is sized for the leakage and not tuned.
   * - Leakage compensation
     - Present in some regions only
     - Always present. The compensation's low pass uses eight long
       replica-biased devices in series with a MIM capacitor, for 30 to 37 us,
       so that a large hit moves it little.
   * - Global threshold
     - An 8-bit DAC on each precomparator input
     - A voltage dVTH stacked on VREF by the column. VREF is made on chip by
       a replica of the precomparator's input elements, so the threshold
       follows no absolute level, which moved 4 to 7 ke- over corners.
   * - Precomparator input bias
     - AC-coupled inputs
     - AC-coupled inputs with 30 fF capacitors, biased by high-resistance MOS
       elements that a replica in the column biases, so their resistance
       tracks over corners. The high pass stays near 20 us, which keeps the
       shift after a 20 ke- hit small and sets most of a column's start-up.
   * - Threshold trim
     - Two 4-bit DACs per pixel, used as one 5-bit DAC
     - One 5-bit binary current DAC that steers each unit to OUTP or OUTN,
       so its current is constant and its range bipolar. Code 16 is
       untrimmed, a higher code raises the threshold, and the half range is
       at least 4 sigma of the untrimmed spread at tt.
   * - Precomparator and comparator pair types
     - Not given in the slides
     - A PMOS precomparator pair with NMOS diode loads, matched to the
       comparator's input pair, so that both tails keep at least 100 mV at
       1.14 V and -40 C.
   * - Bias lines in the pixel
     - Not given in the slides
     - Every bias line that hangs from VDD is decoupled to the pixel's own
       VDD, and the preamplifier load and the feedback tail lines pass a
       high-resistance NMOS element whose gate a follower keeps in weak
       inversion at every corner. The cascode gate and the baseline are
       filtered to the pixel's own VSS. A 10 mV step of the pixel's VDD, or
       of its VSS with the sensor's return, fires no HIT.
   * - Column bias
     - Not given in the slides
     - Lines that 256 pixels load are driven by masters of k copies of the
       pixel's device fed k times the current, and the power-up hold is
       timed by a master of its own, so that the lines of 256 pixels charge
       in a start-up of 173 to 221 us (run A).
   * - Variants
     - Eight variants over the columns (capacitors, power down, leakage
       compensation, two load widths for radiation tolerance)
     - One version. The variants served the prototype's comparisons.
   * - Trim search
     - Tuned from outside the chip (the slides report a traditional and a
       noise-based tuning)
     - ``rtl/trim_search.sv`` searches the codes of a column by successive
       approximation, with 16 injections per bit.
   * - Pixel size
     - 50 um x 50 um
     - 53.9 um x 30.25 um, drawn with the kit's generators.
