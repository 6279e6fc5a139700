Crossing corners
================

The locked corners pair slow transistors with the cold end and fast ones with
the hot end. The ranges of the specification also allow the crossings below,
and each block's shortest bench was run once at each of them with
``make crossings``, outside CI. The pixel benches ran on the drawn and
extracted pixel, and the block benches on the blocks' schematics.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply (V)
     - Temperature (C)
     - Passives
   * - ss_hot_low
     - ss
     - 1.14
     - 85
     - wcs
   * - ff_hot_low
     - ff
     - 1.14
     - 85
     - bcs
   * - ss_cold_bcs
     - ss
     - 1.14
     - -40
     - bcs
   * - ff_hot_wcs
     - ff
     - 1.26
     - 85
     - wcs

Results
-------

All figures come from one ``make crossings`` on commit 0dd18e6, except the
walk, which came from ``signoff sim signoff/crossings.toml walk`` on the same
circuits, and the phase margins at ss_cold_bcs, which were measured again
after the loop bench learned to wrap its phase (the first run printed 442 and
424 degrees there). A figure outside its limit or target is marked "missed".

These runs predate the rerouting of INJ, which cut its wiring coupling into
IN from 0.62 to 0.29 fF, and the count of that coupling into the bench's Cinj
(design notes, "Test charge coupled into IN by the INJ wiring"). Their test
charge was about 12% above the nominal, so their ENC figures read about 12%
low and their thresholds about 12% high in electrons. Only the walk at
ss_hot_low was run again afterwards, at commit 654e888: 29.5 ns.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - Limit or target
     - ss_hot_low
     - ff_hot_low
     - ss_cold_bcs
     - ff_hot_wcs
   * - ``walk``, time walk (ns)
     - at most 25
     - 28.9, missed
     - 23.6
     - 21.8
     - 23.9
   * - ``noise``, ENC at 100 fF (e- rms)
     - at most 150
     - 119.4
     - 120.2
     - 98.1
     - 124.2
   * - ``loop``, phase margin at 20 / 100 fF (deg)
     - at least 55
     - 96.7 / 88.8
     - 100.6 / 89.7
     - 82.3 / 64.0
     - 99.4 / 93.6
   * - ``startup``, settling time (us)
     - at most 200
     - 97.9
     - 90.6
     - 71.8
     - 123.4
   * - ``function``, counting errors
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``supply``, false hits at 10 mV / 20 mV
     - 0 at 10 mV
     - 0 / 1
     - 0 / 1
     - 0 / 0
     - 0 / 1
   * - ``feedback_block``, low-pass time constant, 0 / 10 nA (us)
     - at least 10
     - 42.4 / 24.5
     - 30.4 / 20.1
     - 29.9 / 18.9
     - 34.1 / 22.1
   * - ``feedback_block``, baseline shift with 10 nA (mV)
     - about 30
     - 60.5
     - 57.7
     - 40.7
     - 57.6
   * - ``feedback_block``, ToT(10 ke-), 0 / 10 nA (ns)
     - about 110 / 160
     - 218 / 319
     - 163 / 221
     - 135 / 187
     - 171 / 228
   * - ``precomp_block``, high-pass time constant (us)
     - 20 to 60
     - 54.8
     - 43.0
     - 32.1
     - 50.9
   * - ``precomp_block``, differential gain
     - 2 to 4
     - 2.07
     - 2.65
     - 2.42
     - 2.66
   * - ``precomp_block``, tail margin, precomparator / comparator (V)
     - at least 0.1
     - 0.43 / 0.22
     - 0.50 / 0.49
     - 0.44 / 0.14
     - 0.60 / 0.61
   * - ``precomp_block``, undershoot after 20 ke- (mV)
     - at most 5
     - 0.12
     - 0.18
     - 0.14
     - 0.15
   * - ``comparator_block``, delay at 10 / 100 mV overdrive (ns)
     - at most 10 at 10 mV
     - 21.1 / 6.4, missed
     - 16.7 / 5.2, missed
     - 18.3 / 6.2, missed
     - 16.7 / 5.1, missed

Trim range at ss_cold
---------------------

The trim step referred to the input shrinks in the cold while the offsets
do not, so the trim bench ran all 30 mismatch samples at ss_cold
(``signoff sim signoff/pixel.toml trim --corner ss_cold`` in the same
``make crossings``), each with its thresholds at codes 0 and 31, on the drawn
and extracted pixel.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold, 30 samples
   * - Threshold dispersion before trim (e- rms)
     - 282.0
   * - Half range, mean of codes 0 and 31 about code 16 (e-)
     - 947.0
   * - Half range over the untrimmed spread (sigma)
     - 3.36, at least 3 required at -40 C
   * - Threshold dispersion after trim (e- rms)
     - 24.3, at most 80

Cases found and their fate
--------------------------

The precomparator pair left saturation at ss_hot_low in the first run of
these corners, with a gain of 1.17 and a walk of 27.0 ns on the schematic.
VREF was raised by about 75 mV through the VBR master, which mended the gain
(``doc/design_notes.rst``, precomparator). The walk at ss_hot_low still
misses its limit after three recorded changes, and the case is listed in
``signoff/pending`` with its best figure. The comparator's delay at 10 mV of
overdrive misses its design target at every corner, as it does at the locked
corners, and the walk row is what binds it. The ToT and baseline-shift
targets of the feedback are missed as at the locked corners, for the reasons
in the design notes.
