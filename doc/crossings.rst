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
   * - ss_hot_high
     - ss
     - 1.26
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

All figures but the start-up come from one ``make crossings`` on commit
e437d51, whose circuits and layout are those of the results in the README
(commit 6c0d7bb). The start-up comes from ``signoff sim -j 2
signoff/crossings.toml startup --corner
ss_hot_low,ff_hot_low,ss_cold_bcs,ff_hot_wcs`` on commit 61d80ba, on the
same circuits, with a column fixture that counts the MIM capacitors of the
other 255 pixels 255 times (that of e437d51 counted each of them once). The pixel benches ran on the drawn and extracted pixel at the end
of 14 mm of column line, and ``startup``, ``supply`` and ``current`` with the
other 255 pixels on every line. The block benches ran on the blocks'
schematics. A figure outside its limit or target is marked "missed". The
first ``signoff sim`` of the target ended with an error status because rows
were missed, so the trim run of the same target was started by hand
(``signoff sim -j 8 --out build/signoff/trim_cold signoff/pixel.toml trim
--corner ss_cold``).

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
     - 24.1
     - 22.7
     - 16.3
     - 22.7
   * - ``walk``, time walk of the far pixel (ns)
     - at most 25
     - 25.95, missed
     - 24.0
     - 17.2
     - 24.0
   * - ``noise``, ENC at 100 fF (e- rms)
     - at most 150
     - 129.8
     - 134.3
     - 102.3
     - 135.9
   * - ``loop``, phase margin at 20 / 100 fF (deg)
     - at least 55
     - 98.4 / 99.9
     - 99.8 / 95.6
     - 93.8 / 88.1
     - 96.8 / 95.7
   * - ``current``, supply current (uA)
     - at most 12
     - 5.49
     - 5.50
     - 5.49
     - 5.55
   * - ``current``, preamplifier current, foot / far pixel (uA)
     - 3.6 to 4.4
     - 3.95 / 3.79
     - 3.93 / 3.78
     - 3.99 / 3.79
     - 3.94 / 3.78
   * - ``startup``, settling time, foot / far pixel (us)
     - at most 200
     - 306.7 / 318.6, missed
     - 147.3 / 88.9
     - 200.4 / 202.9, missed
     - 222.0 / 205.4, missed
   * - ``function``, counting errors
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``supply``, false hits at 10 mV
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``feedback_block``, low-pass time constant, 0 / 10 nA (us)
     - at least 10
     - 42.1 / 24.1
     - 30.2 / 19.6
     - 29.6 / 18.5
     - 33.9 / 21.7
   * - ``feedback_block``, baseline shift with 10 nA (mV)
     - about 30
     - 60.5
     - 57.7
     - 40.6
     - 57.6
   * - ``feedback_block``, ToT(10 ke-), 0 / 10 nA (ns)
     - about 110 / 160
     - 226 / 330
     - 166 / 221
     - 134 / 185
     - 174 / 229
   * - ``precomp_block``, high-pass time constant (us)
     - 20 to 60
     - 30.9
     - 25.2
     - 18.1, missed
     - 29.7
   * - ``precomp_block``, differential gain
     - 2 to 4
     - 2.26
     - 2.66
     - 2.51
     - 2.68
   * - ``precomp_block``, tail margin, precomparator / comparator (V)
     - at least 0.1
     - 0.42 / 0.20
     - 0.49 / 0.47
     - 0.43 / 0.13
     - 0.59 / 0.59
   * - ``precomp_block``, undershoot after 20 ke- (mV)
     - at most 5
     - 0.22
     - 0.31
     - 0.25
     - 0.25
   * - ``comparator_block``, delay at 10 / 100 mV overdrive (ns)
     - at most 10 at 10 mV
     - 16.0 / 4.8, missed
     - 12.7 / 3.9, missed
     - failed to run
     - 12.8 / 3.9, missed
   * - ``comparator_block``, switching point against the balance (mV)
     - near 0
     - 0.10
     - -0.95
     - failed to run
     - -1.03

The ``comparator_block`` run at ss_cold_bcs stopped with a timestep too
small on the comparator's master at the foot (``vbp_cmp_foot``), so it gave
no figure there.

Trim range at ss_cold
---------------------

The trim step referred to the input shrinks in the cold while the offsets
do not, so the trim bench ran all 30 mismatch samples at ss_cold, each
with its thresholds at codes 0 and 31, on the drawn and extracted pixel.
Sample 3 stopped: Newton found no operating point for one of its runs,
also with HIT set high and low as a starting guess, and the bench refuses a
transient operating point. The figures below are over the other 29
samples, from their printed values.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold, 29 of 30 samples
   * - Threshold dispersion before trim (e- rms)
     - 366.4
   * - Half range, mean of codes 0 and 31 about code 16 (e-)
     - 1075.2
   * - Half range over the untrimmed spread (sigma)
     - 2.93, missed (at least 3 at -40 C)
   * - Threshold dispersion after trim (e- rms)
     - 26.4, at most 80

Cases found and their fate
--------------------------

Earlier runs of these corners found the precomparator pair out of
saturation at ss_hot_low (mended by raising VREF through the VBR master)
and a walk of 29.5 ns there. The redrawn comparator and the mended
preamplifier bias bring that walk to 24.1 ns, and it is now a project row
of ``signoff/pixel.toml`` (``time_walk_ss_hot``, which also runs 1.26 V
and the far pixel).

Three cases of this run are listed in ``signoff/pending``. The trim range
covers 2.93 sigma of the untrimmed spread at ss_cold, against 3 at -40 C,
because the untrimmed spread grew with the filters of this step (343 e- at
tt, 296 e- before). The start-up on
the loaded column takes 307 us at ss_hot_low (319 us at the far pixel),
222 us at ff_hot_wcs (205 us) and 200.4 us at ss_cold_bcs (203 us). It
misses its limit at tt and ss_cold too, where it is listed as well. The far
pixel's walk at ss_hot_low is 25.95 ns, close to its limit at the locked
corners too (up to 24.0 ns). The precomparator's high pass is 18.1 us at
ss_cold_bcs, below its 20 us target since the element current was raised
for the start-up, with an undershoot after 20 ke- still only 0.25 mV. The
comparator's delay at 10 mV of overdrive misses its design target at every
corner, as at the locked corners, and the walk row is what binds it. The
ToT and baseline-shift targets of the feedback are missed as at the locked
corners, for the reasons in the design notes.
