Crossing corners
================

The locked corners pair slow transistors with the cold end and fast ones with
the hot end. The ranges of the specification also allow the crossings below,
and each block's shortest bench was run once at each of them with the
commands of ``make crossings``, outside CI. The pixel benches ran on the drawn and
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

All figures come from ``signoff sim -j 4 signoff/crossings.toml
feedback_block precomp_block comparator_block loop noise current startup
function supply walk --corner
ss_hot_low,ss_hot_high,ff_hot_low,ss_cold_bcs,ff_hot_wcs`` on commit
0767ff5, whose circuits and layout are those of the results in the README.
The pixel benches ran on the drawn and extracted pixel at the end of 14 mm
of column line, and ``startup``, ``supply`` and ``current`` with the other
255 pixels, all their capacitors counted, on every line. The block benches
ran on the blocks' schematics. A figure outside its limit or target is
marked "missed". The walk at 85 C was also run at both supplies on every
crossing corner (the project row ``time_walk_ss_hot`` applied to each), and
the longest was the far pixel's 23.9 ns at ss_hot_low.

The walk over the whole supply and temperature ranges comes from
``signoff sim -j 6 signoff/pixel.toml walk --corner tt,ss_cold,ff_hot --at
vdd=1.14,1.26 --at temp=-40,85`` on commit 252eab1, with the circuits of
commit 0767ff5, at the foot and the far pixel.

.. list-table::
   :header-rows: 1

   * - Walk, foot / far pixel (ns)
     - 1.14 V, -40 C
     - 1.26 V, -40 C
     - 1.14 V, 85 C
     - 1.26 V, 85 C
   * - tt
     - 15.4 / 16.2
     - 15.3 / 16.1
     - 21.5 / 23.0
     - 21.6 / 23.0
   * - ss, wcs passives
     - 16.0 / 16.9
     - 15.5 / 16.5
     - 22.6 / 23.9
     - 22.0 / 23.4
   * - ff, bcs passives
     - 15.0 / 16.0
     - 14.9 / 15.8
     - 21.1 / 22.2
     - 20.8 / 22.2

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - Limit or target
     - ss_hot_low
     - ss_hot_high
     - ff_hot_low
     - ss_cold_bcs
     - ff_hot_wcs
   * - ``walk``, time walk (ns)
     - at most 25
     - 22.6
     - 22.0
     - 21.1
     - 15.8
     - 21.0
   * - ``walk``, time walk of the far pixel (ns)
     - at most 25
     - 23.9
     - 23.4
     - 22.2
     - 16.7
     - 22.1
   * - ``noise``, ENC at 100 fF (e- rms)
     - at most 150
     - 128.8
     - 129.0
     - 131.9
     - 100.8
     - 133.4
   * - ``loop``, phase margin at 20 / 100 fF (deg)
     - at least 55
     - 98.5 / 99.7
     - 97.6 / 97.3
     - 99.8 / 95.4
     - 93.8 / 87.8
     - 96.8 / 95.5
   * - ``current``, supply current (uA)
     - at most 12
     - 5.74
     - 5.81
     - 5.75
     - 5.74
     - 5.80
   * - ``current``, preamplifier current, foot / far pixel (uA)
     - 3.6 to 4.4
     - 3.95 / 3.79
     - 3.97 / 3.81
     - 3.93 / 3.77
     - 3.99 / 3.79
     - 3.94 / 3.78
   * - ``startup``, settling time, foot / far pixel (us)
     - at most 200
     - 282.3 / 293.7, missed
     - 289.1 / 300.4, missed
     - 157.9 / 94.1
     - 192.7 / 194.3
     - 228.1 / 213.1, missed
   * - ``function``, counting errors
     - 0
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
     - 0
   * - ``feedback_block``, low-pass time constant, 0 / 10 nA (us)
     - at least 10
     - 42.1 / 24.1
     - 44.9 / 27.2
     - 30.2 / 19.6
     - 29.6 / 18.5
     - 33.9 / 21.7
   * - ``feedback_block``, baseline shift with 10 nA (mV)
     - about 30
     - 60.5
     - 57.1
     - 57.7
     - 40.6
     - 57.6
   * - ``feedback_block``, ToT(10 ke-), 0 / 10 nA (ns)
     - about 110 / 160
     - 226 / 330
     - 179 / 232
     - 166 / 221
     - 135 / 185
     - 174 / 229
   * - ``precomp_block``, high-pass time constant (us)
     - 20 to 60
     - 31.3
     - 31.4
     - 25.6
     - 18.3, missed
     - 30.3
   * - ``precomp_block``, differential gain
     - 2 to 4
     - 2.12
     - 2.31
     - 2.49
     - 2.28
     - 2.50
   * - ``precomp_block``, tail margin, precomparator / comparator (V)
     - at least 0.1
     - 0.40 / 0.20
     - 0.51 / 0.31
     - 0.47 / 0.47
     - 0.42 / 0.12
     - 0.58 / 0.58
   * - ``precomp_block``, undershoot after 20 ke- (mV)
     - at most 5
     - 0.22
     - 0.22
     - 0.30
     - 0.26
     - 0.25
   * - ``comparator_block``, delay at 10 / 100 mV overdrive (ns)
     - at most 10 at 10 mV
     - 16.1 / 4.8, missed
     - 15.7 / 4.6, missed
     - 12.7 / 3.9, missed
     - 14.2 / 4.7, missed
     - 12.8 / 3.9, missed
   * - ``comparator_block``, switching point against the balance (mV)
     - near 0
     - 0.10
     - 0.01
     - -0.95
     - 0.99
     - -1.03


Trim range at ss_cold
---------------------

The trim step referred to the input shrinks in the cold while the offsets
do not, so the trim bench ran all 30 mismatch samples at ss_cold, each
with its thresholds at codes 0 and 31, on the drawn and extracted pixel
(``signoff sim -j 4 signoff/pixel.toml trim --corner ss_cold`` on commit
0767ff5).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold, 30 samples
   * - Threshold dispersion before trim (e- rms)
     - 382.9
   * - Half range, mean of codes 0 and 31 about code 16 (e-)
     - 1140.0
   * - Half range over the untrimmed spread (sigma)
     - 2.98, missed (at least 3 at -40 C)
   * - Threshold dispersion after trim (e- rms)
     - 25.2, at most 80

Cases found and their fate
--------------------------

Earlier runs of these corners found the precomparator pair out of
saturation at ss_hot_low (mended by raising VREF through the VBR master)
and a walk of 29.5 ns there, which the redrawn comparator and the mended
preamplifier bias brought to 24.1 ns. The far pixel's walk there then
missed its limit, at 25.95 ns, and at ss_hot_high at 25.06 ns. The
precomparator, now at its whole current budget with shorter loads, brings
it to 23.9 and 23.4 ns, and the walk at ss and 85 C, at both supplies and
at the foot and the far pixel, is a project row of ``signoff/pixel.toml``
(``time_walk_ss_hot``).

Two cases of this run are listed in ``signoff/pending``. The trim range
covers 2.98 sigma of the untrimmed spread at ss_cold, against 3 at -40 C,
because the untrimmed spread grew with the filters of the pixel in its
column. The start-up on the loaded column takes 282 us at ss_hot_low
(294 us at the far pixel), 289 us at ss_hot_high (300 us) and 228 us at
ff_hot_wcs (213 us), and it misses its limit at tt and ss_cold too, where
it is listed as well. The precomparator's high pass is 18.3 us at
ss_cold_bcs, below its 20 us target since the element current was raised
for the start-up, with an undershoot after 20 ke- still only 0.26 mV. The
comparator's delay at 10 mV of overdrive misses its design target at every
corner, as at the locked corners, and the walk row is what binds it. The
ToT and baseline-shift targets of the feedback are missed as at the locked
corners, for the reasons in the design notes.
