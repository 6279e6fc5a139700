Design review
=============

The architecture was reviewed before any circuit was designed, and a second
review of the plan followed. Each reviewer got the requirements and the plan
alone, worked concrete cases through it by hand, and reported only faults that
a failing case shows. The table keeps each finding, how the design answers it
and the run or test that covers it.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - An absolute VTH against an on-chip VREF moves 4 to 7 ke- over process
       and temperature, so at ss_cold the threshold went negative and HIT
       stuck high.
     - Function row fails
     - The global threshold dVTH is a bench source stacked on VREF through
       1 kOhm. Every bench that needs 1 ke- searches dVTH at its own corner.
     - ``function`` at every corner. ``walk`` and ``leakage`` print the
       threshold they reached.
   * - The sensor's leakage was taken with the wrong sign. A sink at IN, or a
       bench source pointed into IN, tests the wrong polarity.
     - Leakage row fails or passes falsely
     - The fixture draws the leakage out of IN, and the feedback sources it
       into IN.
     - ``tests/test_fixture.py`` reads the fixture's source direction.
       ``feedback_block`` prints the current sourced into IN with 10 nA drawn
       out (positive is into IN).
   * - A rising INJ step injects holes, and the return edge of each pulse
       injects the opposite charge, which after a 20 ke- test left the
       precomparator 19 mV high.
     - Function rows fail
     - INJ rests high. A 1 ns falling edge is the test charge, and the line
       returns on a ramp of at least 10 us (under 0.3 nA).
     - ``tests/test_fixture.py`` checks the edge direction and the return
       ramp of the injection source. ``function`` injects on falling edges.
   * - Under leakage the Krummenacher pair cannot stay at IK/2 a side, since
       KCL at IN forces I1 - I2 = Ileak. With IK/2 = 8 nA the baseline moved
       62 mV and the discharge fell to 3 nA.
     - Leakage limit at risk
     - IK = 30 nA. The baseline moves about 30 mV and the discharge is
       (IK - Ileak)/2.
     - ``leakage`` row, with ToT(10 ke-) at 0 and 10 nA printed.
       ``feedback_block``.
   * - A self-biased MOS bias element for the precomparator inputs varies
       about 2000 times between ss_cold and ff_hot, so start-up took 3 ms.
     - Start-up row fails
     - A replica in ``pixel_bias`` carries a bench current and biases the
       elements (VBR), so their resistance tracks.
     - ``startup`` at every corner. ``precomp_block`` prints the high-pass
       time constant at each corner.
   * - After a 20 ke- hit the next threshold rose about 1 ke- for
       microseconds, from the high-pass undershoot and the drift of the
       feedback's low-pass node.
     - Function at risk
     - High-pass time constant of at least 20 us. The low-pass node uses a
       replica-biased high-resistance element with at least 10 us. Burst
       spacing 5 us.
     - ``function`` (the 2 ke- after the 20 ke- hit). ``precomp_block``
       prints the undershoot. ``recovery`` measures the threshold 2 to 50 us
       after a 20 ke- hit on the drawn pixel, for the datasheet.
   * - The trim step referred to the input grows with temperature while the
       offsets do not, so a half range of 3 sigma at tt covers 2.3 sigma at
       -40 C.
     - Trim range at risk
     - Half range at least 4 sigma at tt, step at most 80 e-.
     - ``trim`` at tt (the goal ``trim_coverage_sigma``). ``make crossings``
       runs ``trim`` at ss_cold, with codes 0 and 31 in every sample
       (``doc/crossings.rst``).
   * - The ENC budget was set at tt and did not close at ff_hot, where the
       input gm is capped by weak inversion and the feedback's shot noise
       does not fall with IK.
     - ENC limit at risk
     - Budget at ff_hot: 85, 70, 50 and 45 e-. Cin plus wiring at most
       30 fF. Cf 3.5 to 5 fF.
     - ``noise`` at every corner.
   * - A PMOS diode load (0.59 to 0.67 V) over an NMOS comparator pair left
       -10 to +90 mV for the comparator's tail at ss_cold.
     - Function at risk at ss_cold
     - The precomparator has a PMOS pair with NMOS diode loads, and the
       comparator a PMOS pair, so both tails hang from VDD.
     - ``comparator_block`` and ``precomp_block`` print the tail margins at
       every corner. ``function`` and ``walk`` at ss_cold.
   * - The time-walk split was inverted between the preamp and the
       comparator.
     - Budget error
     - CSA 5, precomparator 3, comparator 10 ns.
     - ``walk`` at every corner.
   * - The trim bench needs at least 35 transients a sample, and a fault on
       that row would rerun 30 samples.
     - CI time at risk
     - One transient was timed before the search was fixed. No planted fault
       aims at the trim row.
     - ``trim`` prints ``cpu_s`` for each sample.
   * - 6.45 uA was 10% above the 7 uW target.
     - Budget
     - The DAC current flows through the precomparator's loads and counts in
       its 1.0 uA.
     - ``current``.

Findings of the second review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - ENC, time walk and the model's ToT are required on the extracted
       pixel, but the plan judged them on the schematic with one row on the
       drawn pixel. Wiring on OUT could give 28 ns of walk on the drawn
       pixel against 22 ns on the schematic.
     - Release with a missed limit
     - Every row of ``signoff/pixel.toml`` runs on the extracted pixel at
       all three corners, and ``signoff/pixel_layout.toml`` adds DRC, LVS
       and ENC on the drawn pixel alone.
     - ``noise``, ``walk`` and the other rows of ``signoff/pixel.toml``,
       which print ``pixel_extracted``. ``model`` compares the model's ToT
       at 10 ke- with the extracted pixel's at every corner.
   * - The trim logic cannot register an asynchronous HIT. Sampled at
       40 MHz it misses pulses of about 10 ns. Clocking a counter with HIT
       lets noise hits at a low trial threshold wrap the count.
     - Trim search converges wrongly
     - HIT's edge sets a flag per pixel, cleared before each injection and
       read through a synchroniser after a short window. At most one count
       per injection, and HIT already high counts as a hit.
     - ``logic`` in Icarus: pixels with spread thresholds, a noisy pixel
       with several HIT pulses in one window and between injections, a HIT
       stuck high (code 31), a dead pixel (code 0), HIT pulses of at least
       10 ns not aligned with the clock, and a reset in the middle of a
       search. The fault ``majority_at_eight`` must fail it. ``flow`` times
       the routed logic with the ``hit`` inputs bound as asynchronous.
   * - The direction of the trim code was not defined, so the DAC and the
       search logic could assume opposite signs and both benches pass.
     - Trim search diverges on silicon
     - A higher TRIM code raises the threshold. The DAC steers a set bit's
       units to OUTN.
     - ``trim`` fails when threshold(31) is not above threshold(0).
       ``tests/test_benches.py`` has a reversed DAC that must fail. The
       behavioural pixel of ``logic`` raises its threshold with the code.

Findings of the review of the drawn pixel
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - The command benches included the netlist and then their own copy of
       ``circuits/pixel.spice``. Once ``pixel`` is drawn, ngspice would keep
       one of the two definitions without an error, so walk, leakage and
       trim could simulate the schematic while the row says extracted. The
       block decks defined a stub subcircuit named ``pixel``.
     - Binding rows reported as extracted when they are not
     - A command bench takes ``pixel`` from the netlist when the netlist
       defines it, adds the schematic only when it does not, and refuses
       any subcircuit defined twice. The block decks define
       ``precomp_fixture`` and ``comparator_fixture``.
     - ``tests/test_spice.py`` assembles a run with a drawn ``pixel`` in the
       netlist, with none, and with two. Each command bench prints
       ``pixel_extracted`` and names the netlist in its log.
   * - A planted fault in a block's schematic cannot move a row that runs
       on the drawn pixel, and a patch to the layout script changes nothing
       unless the fault's build reruns it.
     - Faults test nothing or fail sign-off
     - The first circuit fault sits in ``pixel_bias``, which stays a
       schematic. The layout fault's build reruns ``make layout``.
     - The ``[[fault]]`` entries of ``signoff/pixel.toml`` and
       ``signoff/pixel_layout.toml``, each shown to fail its row without a
       crash. ``wide_feedback_tail`` widens the feedback tail of the
       schematic, which the model's block benches simulate and the drawn
       pixel does not, and ``model_tot`` must fail.
   * - A model with a tanh discharge of (IK - Ileak)/2 and a memoryless
       comparator gives about 110 ns of ToT at 10 ke-, against 152 to
       190 ns on the transistors.
     - Row model_tot fails
     - The discharge is fitted to a DC sweep of the feedback block, and the
       comparator gets a lag fitted to its block bench.
     - ``model`` at every corner, ff_hot first, with the model's and the
       pixel's ToT from 2 to 20 ke- printed side by side. The block benches
       also needed the drawn pixel's wiring (design notes, "Model ToT short
       of the drawn pixel").
   * - The walk at ff_hot was 19.9 ns with no wire load on the comparator's
       inner nodes, and about 1.3 fF of drawn wiring on X was expected to
       take it to 25 ns.
     - Walk limit missed on extraction
     - Estimated loads on X, D1 and Y, and a walk of at most 22 ns at
       ff_hot on the schematic before drawing. The mirror sits under the
       pair.
     - ``walk`` at every corner on the schematic with the loads (19.0,
       20.6 and 20.8 ns at tt, ss_cold and ff_hot), then on the extracted
       pixel in ``signoff/pixel.toml``. The first extraction gave 24.9 ns at
       ff_hot, from the wiring on OUTP and OUTN rather than on X, and
       shorter precomparator loads brought it to 23.2 ns. The crossing at
       ss, 85 C and 1.14 V misses the limit and stays open
       (``doc/crossings.rst``).

Findings of the review of the drawn pixel and of the plan for its column
------------------------------------------------------------------------

A review of the drawn pixel and a review of the plan for the pixel in its
column (a column of 256 at a 55 um pitch, 14 mm) worked their cases on the
extracted netlist and by arithmetic. Of finding 21 (the model's range),
the model bench now times the pixel at its own 1 ke- setting, so that model
and pixel run at the same threshold in electrons. The rest of finding 21
and finding 24 (a fault seen by both views) are answered in the next step
of the work, and findings 22 (no bump pad) and 23 (the pixel does not tile)
with the tile.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - The PMOS in series with the preamplifier load's gate had its gate on
       VSS and was off at ss, so the gate leakage of a MOS capacitor set the
       load's gate, and the load gave 1.79 uA at ss_cold.
     - Design intent broken at ss
     - Each filter element is an NMOS whose gate sits one follower gate
       drop above the filtered node, so it conducts in weak inversion at
       every corner. The filter capacitors on high-impedance nodes are MIMs.
     - Project row ``preamp_current`` (4 uA within 10%) at every corner and
       at the far end of the column, from an idle transient of the
       extracted pixel (``current``).
   * - The comparator's second stage switched 91 to 154 mV of X above the
       mirror's balance, so X had to slew further at ss, 1.14 V and 85 C,
       and the walk there was 29.5 ns.
     - Walk at a condition inside the specified range
     - The common-source device is half the mirror device's width at half
       its current, so it switches at the mirror's balance, and the pair
       takes 0.8 uA of the 1.0 uA.
     - Project row ``time_walk_ss_hot`` (``walk`` at ss and 85 C, at 1.14
       and 1.26 V, at the foot and the far pixel).
       ``comparator_block`` prints the switching point against the balance.
   * - The column's masters had only driven one pixel. With the loads of
       31 more, start-up took 337 us at ss_cold.
     - Start-up row fails in use
     - The benches that judge start-up, supply steps, neighbours and
       current hang the other 255 pixels and 14 mm of line RC on every
       line. Each loaded line's master is k copies of the pixel's device fed
       k times the current.
     - ``startup``, ``supply``, ``neighbours`` and ``current`` on the loaded
       column, which also prints the column's own current.
   * - ``startup`` accepted each node within 5 mV, which left INP - INN up
       to 1.67 mV (about 170 e-) off at ff_hot.
     - Weakens the proof
     - Settled means INP - INN within 0.2 mV of its final value, OUT within
       5 mV, the pixel's supply current within 2% and HIT low, with the
       final values taken over the last 100 us of a 600 us run and refused
       while they still move.
     - ``startup`` and ``startup_far``.
   * - A 10 mV rise of the pixel's VSS, with the sensor's return moving with
       it, fired HIT at every corner, because VFBK and the cascode gate stay
       with the column while IN moves with the pixel.
     - The pixel fires on a matrix-wide ground bounce
     - VFBK and VCAS are filtered to the pixel's own VSS in the
       precomparator block. VREF and VTH reach the inputs only through the
       inputs' own elements, which filter them for 20 us and more. The step
       between the pixel's VSS and the sensor's return is printed.
     - Project row ``supply_step``: steps of 10 mV of the pixel's VDD and of
       its VSS with the return, both ways, at every corner. ``supply``
       prints the 20 mV steps and ``vss_return_step_1ke_mv``.
   * - The kit's pad rules ask for a 30 um passivation opening, which no
       55 um pixel allows.
     - DRC row fails
     - The tile draws the TopMetal2 landing and its shield with no opening,
       and the datasheet says that the opening belongs to the bump process.
     - DRC of the tile and the 2 x 2 array, in the tile's step of the work.
   * - The column's power-up hold was timed by a mirror of VBP_DAC, which
       carries about 50 pF in a column, so the hold would last milliseconds.
     - Start-up fails in a column
     - The hold is timed by a master of its own (``ib_hold``), and VBP_DAC
       has a driver.
     - ``startup`` on the loaded column, and the fault ``short_hold_cap``.
   * - 256 pixels draw about 1.25 mA along 14 mm of rail, so the far pixel's
       rails sit inside the foot's, where the bias lines are made.
     - Breaks the IP in use
     - The tile's VDD and VSS rails are planned 12 um wide on TopMetal2,
       8.0 mV of drop at the far pixel. The benches run a far pixel with
       its rails 10 mV inside the foot's.
     - Project rows ``preamp_current`` and ``time_walk_far`` and
       ``startup_far``. ``walk`` at the far pixel prints its threshold at
       the global setting that a pixel at the foot needs.
   * - The bump landing adds 5 to 8 fF to IN, about 2 e- of ENC at ff_hot.
     - Budget
     - Shield on Metal5. The ENC at ff_hot is 134 e- on the pixel without
       the landing, so about 16 e- of margin remain for it.
     - ``noise`` on the extracted tile, in the tile's step of the work
       (listed in ``signoff/pending``).
   * - The column fixture counted each MIM of the other 255 pixels once, so
       start-up read 130 us at tt against 216 us.
     - Figures wrong
     - One ``cap_cmim`` with ``m`` in the fixture makes ngspice multiply
       them.
     - ``tests/test_column_load.py``
   * - The far pixel's walk at ss and 85 C was 25.95 ns at 1.14 V and
       25.06 ns at 1.26 V, which no bench ran.
     - Walk row missed in range
     - The precomparator takes its whole 1 uA, with 0.15u/4.7u loads.
     - Project row ``time_walk_ss_hot``.
