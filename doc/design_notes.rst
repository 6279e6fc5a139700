Design notes
============

Each note keeps a failure met while the pixel was designed and drawn, with
its cause and the fix. Figures come from ``signoff sim`` runs of the named
bench, on the schematic unless a note says the drawn pixel.

Preamplifier and feedback
-------------------------

Cascode out of saturation
   The first draft made VCAS and VFBK from identical diode masters, so the
   cascode's source (N1) sat at 9 mV and the input device was in triode.
   VCAS now comes from a master in strong inversion fed with 2 uA, which
   keeps N1 between 0.11 V (-40 C) and 0.22 V (85 C).

Baseline moved the wrong way over corners
   A diode master for VFBK rose 70 mV at ss_cold, which cut the output
   swing, and fell 67 mV at ff_hot, which pushed the cascode into triode. A
   MOS resistor with its gate at VDD tracked well but left triode at ss,
   85 C and 1.14 V. VFBK is now an rppd resistor fed by the bench current,
   which holds it between 0.37 and 0.47 V at every corner and crossing.

Low-pass replica out of step with the pixel
   A short, wide replica gave the 0.15 um element about 11 MOhm (0.4 us). A
   replica with many fingers dropped its gate drive to about 10 mV at ff_hot,
   so the time constant there was five times shorter than at tt. The replica
   now has few fingers, its diode stack sets NLP four units lower, and the
   pixel's element is eight 0.15u/20u devices in series. The time constant
   is 30 to 37 us with no leakage and at least 19.7 us with 10 nA
   (``feedback_block``).

Loop gain wrong when only Cf was broken
   The Krummenacher path carries most of the feedback below about 8 MHz, so
   a break in the Cf branch alone gave the wrong loop gain. A 390 Ohm rppd
   now separates the amplifier's drains (DRAIN) from OUT, and ``loop``
   injects a current at each side and solves for the loop gain (the method
   of Tian and others). Its pole lies near 20 GHz and its noise is
   negligible. Checked against an ideal 0 V break, the margins agreed within
   0.2 degrees.

ENC high from a fast small-signal decay
   A weak-inversion feedback pair decayed the small pulses so fast that the
   1 ke- peak was 48% of Q/Cf, and ENC was 147 e- at tt. A moderate-inversion
   pair (0.15u/8u) slows the decay. This costs ToT: 152 ns at 10 ke- against
   the planned 110 ns, and a larger baseline shift with leakage (49 to 58 mV
   against 30 mV).

Bias lines coupling OUT into the cascode
   With a weak VCAS master the bias line followed OUT through the cascode's
   gate capacitance, and the peak fell 12%. ``ib_cas`` is now 2 uA, and the
   load and tail devices are in strong inversion to keep their noise low. A
   smaller input device also gave less ENC (24 um to 12 um cut ENC at ff_hot
   from 144 to 137 e-) because the input capacitance fell faster than gm.

Operating point with INJ floating
   A scratch deck that left INJ floating fell back to a transient operating
   point and left NLP unsettled, which looked like a 7 mV offset. Every deck
   drives INJ.

Slow transients
   The 125 PSP transistors cost about 1 ms of model evaluation per solver
   iteration, and a 0.5 ns step limit gave about 2,300 iterations per
   microsecond. A 10 ns step limit is three times faster.

Noise by block
--------------

``make noise-terms`` splits the ENC of ``noise`` by the block that holds
each noise source, on the schematic at ff_hot. Its run on commit 0dd18e6
gave 135.6 e- in all. The table gives each block's share on its own, and
the shares add in quadrature.

.. list-table::
   :header-rows: 1

   * - Block
     - ENC share at ff_hot (e- rms)
     - Largest sources
   * - Feedback
     - 101.5
     - compensation mirror XMS 59, pair XMB 52 and XMA 36, tail XMT 47
   * - Preamplifier
     - 67.0
     - input device 54, load 38
   * - Precomparator
     - 46.6
     - pair 23 each, bias elements 20 and 14
   * - Trim DAC
     - 29.5
     - units and switches on OUTP and OUTN
   * - Column bias masters
     - 19.2
     - after the filters on VBP_CSA and VBP_FB
   * - Comparator
     - 13.7
     -

The feedback's share is parallel noise at IN: the pair's and the mirror's
currents flow into IN, and their noise does not fall with Cdet. It is the
largest term, as the budget expected, but at about 100 e- it is above the
budget's 70 e-. Its sources all carry IK/2, and their ENC does not fall
with IK, so it can only fall with a smaller Cf or a faster small-signal
decay, which costs peak and ToT. The drawn pixel gives 119.7 e- at ff_hot
(``signoff run`` of ``signoff/pixel_layout.toml`` in the CI run of commit
a02fc7a), less than the schematic,
because its OUTP and OUTN carry 11 to 12 fF of wiring. That lowers the
precomparator's bandwidth, which cuts the white noise more than the 1 ke-
peak (36 against 43 mV). That run predates the change in "Test charge
coupled into IN by the INJ wiring" below, which raised the figure to
127.0 e-.

Bias decoupling and supply steps
--------------------------------

Decoupling devices connected as off transistors
   The first MOS decoupling devices were written with the bias line on the
   drain and the rail on the gate, since the kit's pin order is drain, gate,
   source, body. Each was an off transistor with a few fF of junction, and
   no capacitor. The fault came to light while the trim DAC was drawn. Each
   now has its gate on the line and drain, source and body on the rail.

Low-pass line held off at power-up
   A MOS capacitor on VBN_LP held the feedback's low pass off for about
   100 us after the supply ramp at ff_hot, because the line's 15 nA replica
   could not slew it, and ``startup`` grew from 74 to 193 us. VBN_LP has no
   decoupling, and the low pass filters the master's noise on it anyway.

False hits on a step of the pixel's supply
   With the bias lines decoupled to the pixel's VDD alone, a 10 mV step of
   that supply still fired HIT at a 1 ke- threshold (``supply``). The
   column master drives VBP_CSA through about 25 kOhm, so the local
   capacitor held the load's VGS for only about 10 ns. The load current then
   moved by about 10%, which the preamplifier answers like a charge of
   2 to 3 ke-. A high-resistance element (first a 0.15u/20u PMOS held on by
   VSS, later an NMOS, see "Series filter element off at ss") sits in
   series with VBP_CSA and with VBP_FB, in front of the local capacitors, so
   the currents follow a supply step over microseconds, as slowly as a
   leakage change. ``supply`` then shows no firing for 10 mV either way at
   every corner. A 20 mV downward step still fires at tt and ff_hot after
   about 1.5 us: the feedback tail sits near weak inversion, so a lasting
   20 mV between the pixel's VDD and the column's changes IK by about 20%,
   and the baseline follows it faster than the precomparator's high pass.
   Only a bias referenced to the pixel's own supply, or sent as a current,
   would remove that, and the bench prints the 20 mV result beside its row.
   The series elements also filter the masters' noise, and the column's
   share of the ENC at ff_hot fell from 38 to 19 e- (``noise_terms`` on
   the schematic).

Series filter element off at ss
   The PMOS in series with the load's gate line had its gate on VSS, but at
   ss_cold the line sits only 0.34 V above VSS, so the element conducted
   1.8 pS. The gate leakage of the 5u/5u MOS capacitor behind it then set
   the load's gate, and the load gave 1.79 uA instead of 4 uA. A 0.15u/20u
   NMOS with its gate on VDD was no better in the other direction: it
   conducts 1 nA at a gate drop of 0.02 to 0.26 V, so on the VBP_CSA line
   it was only 0.5 to 1.8 MOhm. The element is now an NMOS whose gate sits
   one follower gate drop above the filtered node, which keeps it in weak
   inversion at every corner, and the capacitor is a MIM. The load gives
   3.94 to 3.98 uA at the three corners (``current``), and the feedback tail
   is filtered the same way.

Follower body
   A follower in a well on VDD gained about 0.1 V of gate drop from the
   body effect and cut the element's resistance 2.7 to 4 times. The
   preamplifier's follower sits in a well of its own, which needs 1.8 um of
   p-well to the other wells.

Filters stuck at power-up
   With the followers fed from the filtered nodes, VBF (tt) and VBL
   (ss_cold) rode up with VDD on their MIMs, the followers and elements
   stayed off and OUT stuck at VDD. A diode from VBF to the element's gate
   settled too slowly, and a PMOS start-up device gated by the line leaked
   6.5 mV into VBF at ff_hot. The followers are now fed from VCAS and from
   the VBP_FB line.

False hits on a step of the pixel's VSS
   A 10 mV rise of the pixel's VSS with the sensor's return moving fired HIT
   at every corner. Schematic runs at tt that forced each column line to
   follow VSS showed that filtering VFBK, VREF and VTH alone left the peak
   INP - INN at 20.6 mV, against 18.8 mV for 1 ke-. The largest path was
   the cascode gate held by the column (14.6 mV), through the input
   device's overlap onto IN, then VFBK (6.3 mV) and the held INJ (5.9 mV,
   Cinj times the step, a true test charge). The cascode gate and the
   baseline are now filtered to the pixel's VSS in the precomparator block
   (CAS and BASE), and the 10 mV steps pass at every corner on the loaded
   column (``supply``).

Filtered cascode gate and baseline too soft
   The cascode's overlap couples the drain swing into a filtered cascode
   gate. With 45 fF on it the 1 ke- peak at OUT fell 9%, and with 0.14 pF
   more, drawn above the csa, 3%. The filtered baseline takes a kick from
   the feedback pair's tail in every hit, 1.5 mV at 1 ke- with 86 fF and
   0.5 mV with 0.23 pF more, drawn above the DAC.

Baseline filter without a gate line
   VFBK comes from a poly resistor, so no column line sits a tracked gate
   drop above it, and a PMOS gated by VREF spread from 8 MOhm to 16 GOhm
   over the corners and crossings. A diode in each pixel, fed 0.3 to 0.7 nA
   from the DAC line into VFBK, now sets the element's gate for 40 to
   70 MOhm.

No filter of their own on VREF and VTH
   Elements on VBR made drops of 1.6 to 6 mV on the two lines, unequal
   because of the pair's gate leakage (1 mV is about 100 e- of threshold),
   and capacitors on them loaded the VREF master across a column: 29 fF a
   pixel left VREF unsettled after 280 us. The inputs' own elements filter
   both lines to the pixel's VSS for 20 us and more, and VREF and VTH add
   less than 0.1 mV to INP - INN in a 10 mV step.

MOS capacitor left on the filtered cascode gate
   Once VCAS was filtered to the pixel's VSS (CAS, 14 to 46 MOhm), the
   2u/2u NMOS decoupling on the preamplifier's VCAS port sits on a
   high-impedance node, where its gate leakage (up to about 0.3 nA at
   ff_hot, an estimate from the kit's figures) can move the cascode gate by
   up to about 13 mV. Removing it cost 0.13 ns of walk at ss, 1.14 V and
   85 C and 0.4 e- of ENC at ff_hot and kept ``supply`` clean, but the CI
   run of commit 4d1da58, which also changed the other pixels' INJ source,
   lost the operating point of one neighbour run at tt and stopped
   ``function`` at ss_cold with a timestep too small on the comparator's
   master at the foot. Both changes were undone for now.

Counter reset driven above its supply
   ``startup`` stopped with a timestep too small during the supply ramp at
   ss_cold and ff_hot, on nodes that moved from run to run. The counter
   flip-flop's reset was driven to the full supply at 0.5 us, while the
   ramped supply was still near zero. The fixture now releases the reset at
   ``reset_time``, which ``startup`` sets after the ramp.

The column
----------

The benches that judge start-up, supply steps, neighbours and current hang
the other 255 pixels of a 14 mm column on the far end of every line, as one
extracted pixel copied with ``m`` (``benches/column_load.spice``), MIM
capacitors included, and run
each line from the foot through the RC of 14 mm of 0.26 um Metal4
(4.7 kOhm, and 0.64 pF for the 25 um of each pitch that the drawn pixel's
own wiring leaves out).

Bias lines too slow for a column
   With the masters that had only ever driven one pixel, ``startup`` on the
   loaded column at ss_cold ended its 600 us run with INP and INN 330 to
   360 mV above VREF and VTH and OUT still moving. VBP_FB (a 30 nA master
   and 256 filter capacitors), VBN_LP (15 nA and the gates of 2,048 low-pass
   elements), VBP_PC, VBP_DAC and VBR could not be charged in time. A
   first set of drivers copied each bench current through an internal
   mirror into a master k times wider. The mirror's input node then carried
   the gate of its k-fold output at the bench current (about 3 pF at
   2.9 nA on VBR), which took 500 us alone. Each loaded line's master is
   now k copies of the pixel's device fed k times the bench current (k = 32
   for VBP_FB and VBN_LP, 8 for VBP_PC, 64 for VBP_DAC and VBR), so every
   pixel still sees its own device's gate voltage.

VREF held up at power-up
   The 512 inputs of a column, pushed up by the supply ramp, charged VREF
   through their elements faster than the replica's 2.9 nA could hold it
   near ground, so the hold gave the elements no strength. A pull-down
   (XMHD) now holds VREF at ground until the hold ends. After the hold the
   same inputs draw their charge from VREF, which one copy of ib_br took
   milliseconds to give, so the replica follower is 64 times one pixel's
   share. Its drain first stayed open during the hold and was switched to
   VDD at the release, which kicked VBR up by 28 mV through the follower's
   gate and left VREF and the inputs high. The drain now stays on VDD and
   the pull-down works against the follower.

Hold timed from a loaded line
   The hold's timer mirrored VBP_DAC, which carries about 50 pF in a column,
   so it would run for milliseconds. It is now timed by a master of its own
   (``ib_hold``, 2.5 nA), which nothing in the column loads.

Gate leakage of the decoupling on column lines
   The 2u/2u PMOS decoupling of VBP_PC, VBP_CMP and VBP_DAC in each pixel
   leaks about 76 pA at ff_hot (0.6 V across the oxide, the kit's figure
   scaled from a 5u/5u device), about 19 nA from a column of 256. Against
   the drivers' 0.8, 2 and 0.77 uA this moves each line by 1 to 3% of its
   current, which the drivers keep well inside the trim and current
   budgets. These lines are driven nodes, not high-impedance ones, so the
   capacitors stay MOS devices. The column runs carry this leakage in the
   255 copies of the pixel, and the share above is a hand estimate.

Rail widths and the far pixel's drop
   256 pixels draw about 1.25 mA through each rail. The tile's VDD and VSS
   rails are planned on TopMetal2, 12 um wide each beside the 19 um bump
   landing (11 mOhm a square, 12.8 Ohm over 14 mm). A uniform load drops
   I R / 2 = 8.0 mV to the far pixel on each rail, so its VDD sits 8 mV low
   and its VSS 8 mV high against the foot, where the bias lines are made.
   The far-pixel rows run with 10 mV (``rail_drop``), which covers a column
   current up to 1.56 mA.

Start-up judged to 0.2 mV
   Once ``startup`` judged INP - INN within 0.2 mV of its final value, the
   supply current within 2% and every figure still over the last 100 us of
   a 600 us run, the loaded column took 208 to 300 us with the hold at
   60 us (``startup`` at the three corners, on a fixture that counted the
   other pixels' MIMs once). After the hold, VREF rises and
   the inputs follow it from below, but OUT still rose about 25 mV with the
   feedback's low pass and pushed INP above VREF through Cc, where it left
   at the high-pass time constant. A hold of 90 us alone gave 238 to
   284 us. The bias element current is now 5 nA a 100 fingers (was
   2.9 nA), which shortens the high pass to about 20 us, and the hold lasts
   about 70 us (``ib_hold`` 2.5 nA). With the filters of this step and
   every MIM of the column counted, the pixel at the foot settled in 216,
   229 and 186 us at tt, ss_cold and ff_hot, and the far pixel in 227, 234
   and 168 us (``signoff sim`` of ``startup`` on commit 61d80ba). With the
   faster precomparator it settles in 204, 217 and 189 us, and the far
   pixel in 215, 221 and 173 us (the CI run of commit f4cbd9f), so the
   start-up misses its limit at tt and ss_cold.

Other pixels' MIMs counted once
   The fixture hangs the other 255 pixels as one extracted pixel with
   ``m=255``. ngspice passes that multiplier into a subcircuit only where
   the subcircuit declares ``m`` or some instance in the deck calls it with
   ``m``. The kit's MOS subcircuits declare it, but ``cap_cmim`` does not,
   so every MIM of the other pixels counted once: 0.46 pF on INJ instead
   of 1.77 pF, and 26.9 instead of 255 pixels' load on VFBK at 1 kHz
   (``tests/test_column_load.py`` on the old fixture). The start-up at tt
   read 130 us (CI run of commit 79e96d5), against 216 us with the whole
   load (``signoff sim`` of ``startup`` on commit 61d80ba). One
   shorted ``cap_cmim`` with ``m=1`` in the fixture makes ngspice multiply
   them all, and ``tests/test_column_load.py`` checks that every line and
   INJ carry 255 times one pixel's load.

Neighbour run without an operating point
   On the full column load the neighbour bench found no operating point at
   tt with dVTH at zero, also with the quiet pixel's HIT guessed high or
   low, since the neighbour's and the other pixels' comparators sat
   undecided too. The retries now guess the HIT of every pixel in the
   fixture, and the run converges with all of them low.

Precomparator and trim DAC
--------------------------

Precomparator pair out of saturation at ss, 85 C and 1.14 V
   At that crossing the pair's drains sat only 66 mV below its tail, and
   its gain fell from 2.2 to 1.2. VREF is made one element VGS below VBR,
   so a narrower and longer VBR master (0.15u/40u against 0.3u/8u) raises
   VBR, VREF and the pair's tail by about 75 mV, and the gain is 2.1 to 2.7
   at every crossing (``precomp_block`` in ``make crossings`` on commit
   0dd18e6).

Walk of the drawn pixel at its limit
   The first extraction gave a walk of 24.9 ns at ff_hot, against 20.7 ns
   on the schematic. The wiring left 14 fF on OUTP and 12 fF on OUTN, where the
   schematic estimated 2 fF, and the loads' own 2.9 um2 gates came on top.
   The loads became 0.15u/6.3u, the same W/L with a third of the gate,
   and the walk on the drawn pixel was 21.3, 22.4 and 23.2 ns at tt,
   ss_cold and ff_hot (``signoff sim`` of ``walk``). The smaller loads
   raise the untrimmed spread to 261 e- rms (30 samples on the drawn pixel,
   CI run of commit a02fc7a) from 207 e- before, and the half range still
   covers it 4.2 times.

Walk missed at ss, 85 C and 1.14 V
   The walk is 29.5 ns on the drawn pixel at that crossing (limit 25 ns,
   28.9 ns before the INJ rerouting),
   and 25.0 ns on the schematic. After the precomparator's output crosses
   the threshold, X takes about 19 ns to rise from 0.05 V to the point
   where the common-source stage trips, which is about 0.45 V at ss and
   85 C against 0.3 V at ff. X charges with the pair's gm times the
   overdrive, about 70 nA near the threshold. Three changes were tried on
   the schematic: VREF 75 mV higher (27.0 to 26.4 ns, kept for the gain),
   a 0.6/0.4 uA split between the comparator's pair and its second stage
   (26.0 ns, not kept) and the shorter precomparator loads (25.0 ns, kept).
   A common-source device two or three times wider gave no gain on the
   drawn pixel, because its gate loads X. A second stage that trips at the
   mirror's own level would remove the dependence on the short device's
   threshold (see "Second stage switched above the mirror's balance").


Far pixel's walk at ss and 85 C
   The far pixel (rails 10 mV inside the foot's) gave 25.95 ns at ss, 85 C
   and 1.14 V, and 25.06 ns at 1.26 V, a condition that no bench had run.
   Waveforms of the far pixel at 1.26 V showed where the small hit loses
   time: after 1.5 ke- the precomparator's output lagged its input by
   about 11 ns at half height, against OUT's 13 ns rise, since each diode
   load charged about 30 fF with 2.2 uS. The comparator's X then needed
   12.4 ns to reach D1 (5.4 ns after 20 ke-) and Y 5.2 ns more (2.2 ns).
   Scratch runs of ``walk`` on the extracted netlist of commit 4091c31 at
   that condition, each with the threshold searched again and the
   netlist or a bias current edited, gave these changes of the walk: 4 fF less on
   OUTP and OUTN, -0.35 ns; 1 fF less on X, -0.52 ns; 2 fF less on D1 or
   1 fF less on Y, under 0.1 ns; the comparator's tail at 0.96 uA, beyond
   its budget, -0.48 ns; a second stage of 0.3u or 0.2u at 0.15 or 0.1 uA,
   its current moved to the tail, no gain. The precomparator drew 0.72 uA
   of its 1 uA (a scratch idle transient at tt). Raising its tail to 0.84 uA (``ib_pc`` 0.135 uA) with the
   DAC units at 4 nA (``ib_dac`` 16.2 nA, so that the trim range in
   electrons stays) gave 24.56 ns at 1.14 V, but the higher diode voltage
   took the pair's drains up to its tail: the gain fell to 1.29 at ss,
   1.14 V, 85 C and the comparator's tail kept 88 mV at ss_cold
   (``walk`` and ``precomp_block`` at the crossing corners, scratch runs on
   that commit with the two currents raised). The loads are now 0.15u/4.7u, so that W/L grows
   with the current and OUTP and OUTN stay where they were, and their
   gates are smaller. The gain is 2.1 to 2.5 and the comparator's tail
   keeps 0.12 V at ss_cold, and the far pixel's walk is 23.9 ns at ss,
   85 C, 1.14 V and 23.4 ns at 1.26 V (the run of the crossing corners on
   commit 0767ff5). Over the whole supply and temperature ranges with tt,
   ss and ff the walk is 14.9 to 23.9 ns at the foot and the far pixel.

Global threshold search at the comparator's balance
   With the precomparator at its whole budget, ``supply`` at ss, 85 C and
   both supplies found no operating point at dVTH = 0, also with every
   HIT guessed high or low. There the precomparator sits near the
   comparator's balance. The search now starts at -5 mV, where HIT rests
   firmly high, and Newton converges after gmin stepping.

Gain from offload sources drifted
   Current sources in parallel with the diode loads raised the gain, but
   their ratio to the diode current moved with the corner, and the diode
   carried only 14 pA at ss_cold. Moderate-inversion diode loads
   (0.26u/11u) now give a gain of 2.2 to 2.5 at every corner
   (``precomp_block``).

Diode replica for the bias elements failed at ff_hot
   At ff_hot the input elements need a VGS near -0.15 V, which a
   diode-connected replica cannot give. It went into triode and the
   high-pass time constant fell to 1 us. The replica is now a follower: 100
   element fingers with VBR on their gates set VREF one element VGS below
   VBR. A replica that differed from the element only in length gave 2.2
   times instead of 10, because the threshold depends on length, so the
   replica now uses the element's own geometry.

Start-up too slow after the bias elements saturated
   OUT rose 0.3 V after INP had settled, and a saturated element pulls the
   input back at only UT over tau, about 0.6 mV/us, so the inputs took
   390 us to settle. A power-up hold in ``pixel_bias`` keeps VREF near
   ground for about 60 us (a DAC unit charging 0.29 pF), so that the
   elements stay strong while OUT and VFBK settle. A first hold with an NMOS
   switch released too early and was replaced by an inverter and a PMOS
   switch.

INN slower than INP
   The INN element runs dVTH lower in VGS, so INN settled later. INN now
   has two elements in parallel, as separate instances because a single
   ``ng=2`` device stopped the start-up run with "timestep too small".

Signal lost to the pair's tail
   The pull of the pair's tail on INN left only about half of the OUT step
   across the pair with 20 fF coupling capacitors. Cc is now 29.7 fF.

DAC step too large
   The DAC was first sized for 40 mV per ke- at OUT, but the shaped pulse
   gives about 22 mV per ke- at the threshold, so a step was 102 e-.
   ``ib_dac`` was lowered from 16 to 12 nA, which gave a half range of
   1083 e- at tt, a step of about 70 e- (``trim``, mean of 30 samples in
   the ``signoff run`` of commit d475d18). It went up to 16.2 nA again with
   the precomparator's tail, in the same ratio, so that the step in
   electrons stays.

Gate leakage into the high-resistance inputs
   The pair's gates leak about 1.5 pA at 27 C into the 1 GOhm input nodes,
   which lifts INP and INN a few mV above VREF and VTH, more on INN. It
   shifts every pixel's threshold alike, and the dVTH search absorbs it.

Comparator
----------

Common-source stage switched far from balance
   A 0.15u/0.13u common-source device switched at X = 0.45 V, far above the
   mirror's balance, so X had to slew further. It is now 0.3u/0.2u, and the
   devices on X are narrow.

Mirror offset dominated the spread
   A 0.6 um2 mirror set most of the untrimmed spread. It is now 1.2 um2,
   which costs speed: the delay at 10 mV overdrive is 16 to 18 ns against
   the 10 ns target, and the overdrive difference 11 to 12 ns against its
   10 ns share of the walk (``comparator_block``). The walk row is met
   (15 to 20 ns), so the target stays open as a design item.

Walk less sensitive to X than expected
   The review expected about 1.3 fF of drawn wiring on X to add 5 ns of
   walk at ff_hot. With estimated loads of 1.3 fF on X and 1 fF on D1 and
   Y, ``walk`` at ff_hot went from 19.9 to 20.8 ns. At ff_hot about 13 ns
   of the walk passes before the precomparator's output crosses the trip
   point, and the comparator adds about 7 ns, so a scratch sweep gave only
   0.41 ns per fF on X and 0.15 ns per fF on Y. No device was resized, and
   the walk is 19.0, 20.6 and 20.8 ns at tt, ss_cold and ff_hot on the
   schematic. The drawn comparator extracts 1.2 fF on X, 3.5 fF on D1 and
   1.3 fF on Y.

Second stage switched above the mirror's balance
   The 0.3u/0.2u common-source device had a higher threshold than the
   1.5 um mirror, so it switched 94 to 158 mV of X above D1
   (``comparator_block``, ``x_over_d1_mv``). It is now 0.4u/0.5u over a
   0.2 uA load, half the mirror device's width at half its balance current,
   which at 0.5 um carries the same current per width as the 1.5 um mirror.
   It switches within 30 mV of D1, and within 1.04 mV of input of the
   balance at tt, ss_cold, ff_hot and ss, 1.14 V, 85 C (commit 9a38338). A
   0.4u/1.5u copy tracked better, but its gate on X cost 1.6 ns of walk at
   ss, 1.14 V, 85 C.

Walk at ss, 85 C and 1.14 V set before the comparator
   Moving the trip from 150 mV above D1 to D1 at equal current left the walk
   at ss, 1.14 V, 85 C unchanged, because the 1 ke- threshold search
   retunes dVTH and cancels the shift. A replica-biased second stage was
   slower, since its small current at balance needed about 100 mV of X to
   pull Y down. There the precomparator's output after 1.5 ke- still rises
   50 ns after the injection, and even a 4 uA tail left 25.1 ns in a
   scratch run. The tail is now 0.8 uA, which took the walk there from 29.5
   to 27.7 ns on the drawn pixel before the preamplifier's bias was mended
   (``walk --corner ss_cold --at temp=85``, commit 9a38338).

Counter flip-flops in the wrong state
   In ``function`` the kit flip-flops of the ripple counter toggled within
   one 2 ns step at the start of HIT's falling edge, while HIT was still
   above 1.15 V, and the count came out 5 to 8 for 4 hits. A smaller step
   (1 ns, 0.5 ns) or a tighter tolerance both gave the right count, so the
   cause was the solver landing the bistable in its other state over a
   coarse step. The deck now sets ``reltol=1e-5`` with a 5 ns step limit,
   which counts correctly at all three corners in about 50 s.

Layout
------

Generator cells placed in batch
   ``magic::gencell`` failed in batch with "Box tool must be present", and
   ``gencell_makecell`` changes the edit cell, so devices placed straight
   after it landed in the wrong cell. Each block script now generates its
   devices first, then opens its cell and places them with ``getcell``.

Resistor missing in LVS
   Magic writes rppd without EXTBlock (GDS 111/0), and LVS then finds no
   resistor. ``make layout`` adds EXTBlock over every rppd body after Magic
   has written the GDS. A DRC style switch before the GDS was written also
   dropped the resistor's pSD, so the script writes the GDS first.

Cf below the generator's minimum
   The cap_cmim generator refuses sizes under 2 um, which is its own limit.
   The 1.6 um Cf is drawn with ``wmin 1.14 lmin 1.14``, the kit's MIM.a.

Trim DAC units grouped by bit
   A unit row with the MSB's units spread over both halves needed long S
   tracks side by side, which coupled 33 fF between S nets and 3.2 fF
   between OUTP and OUTN, and halved the precomparator's output bandwidth
   (14.6 to 6.5 MHz at tt). Each bit's units now stand together, the small
   groups next to the switches, and the bandwidth is 11.6 MHz. A gradient
   along the 18 um row is well below the 4% random mismatch of one unit.

Dummies kept by LVS
   The DAC's end dummies share the units' gate line, so their gates are on
   VBP_DAC, and with drain and source on VDD the LVS kept them as devices.
   Their drain and source are on VBP_DAC too, so that all three terminals
   share one net and the LVS drops them.

Precomparator outputs coupled
   The two stacked diode loads coupled 2.2 fF between OUTP and OUTN. A VSS
   Metal1 shield between them brought it to 0.9 fF.

Test charge coupled into IN by the INJ wiring
   The drawn pixel extracted 0.62 fF between INJ and IN beside the 5.1 fF
   of Cinj, so the test charge that the benches compute from Cinj alone was
   12% low. A lone 1.8 um cap_cmim extracts 0.13 fF between its plates. The
   rest came from the wiring, where the TopMetal1 strap and the Metal3 line
   of INJ ran over and beside the IN line. INJ now runs on Metal5 over the
   VSS rail to a TopVia1 island below the IN line, and the strap reaches
   the top plate from there. A VSS Metal5 guard runs along the IN line and
   between the island and the bottom plate. Magic's fringe capacitance
   reaches 8 um, so distance alone did little, and in scratch extractions
   the same layout without the guard gave 0.39 fF.

   .. list-table::
      :header-rows: 1

      * - Capacitance (fF)
        - Before
        - After
      * - IN to INJ
        - 0.62
        - 0.29
      * - IN to OUT
        - 0.360
        - 0.359
      * - IN to xcsa_drain
        - 0.095
        - 0.095
      * - IN to VSS
        - 3.03
        - 3.40
      * - IN, all wiring
        - 5.61
        - 5.64
      * - INJ, all wiring
        - 1.63
        - 1.77

   The figures are sums over the netlist that ``signoff run -j 2
   signoff/pixel_layout.toml`` extracts, on commit a852223 before and
   80e587e after. Most of what remains is the strap over the 0.6 um Metal5
   rim of the bottom plate, which TM1.a keeps 1.64 um wide. A TopMetal2
   bridge, an exit above the capacitor and a Metal3 or Metal4 line all
   coupled more in those scratch extractions. The noise deck's 1 ke- then
   put 6% less charge into IN, so the ENC of the drawn pixel rose from
   109.7, 100.3 and 119.7 e- to 115.7, 105.6 and 127.0 e- at tt, ss_cold and
   ff_hot with the output noise unchanged. The walk was 21.6, 23.0 and
   23.7 ns (``signoff sim signoff/pixel.toml walk function`` on 80e587e,
   with no counting errors).

   The remaining 0.29 fF is now counted into the bench's Cinj
   (``cinj_wiring`` in the column fixture), so the test charge is exact on
   the drawn pixel. The model bench measures the charge that the INJ step
   moves into a held IN through Cinj and the wiring that it reads from the
   extraction, and the project row ``test_charge`` fails if that is more
   than 2% from the nominal, for example after the layout moves.

Model
-----

Model ToT short of the drawn pixel
   The first model took Cf and the rise from an AC fit of the schematic
   preamplifier (3.9 fF and 9.8 ns at ff_hot), the precomparator's gain
   without a pole and its threshold from one OUT ramp. At ff_hot its ToT at
   10 ke- was 155 ns against 214 ns on the drawn pixel (-27%). Four causes
   were found by comparing waveforms of the blocks and the drawn pixel.

   * The drawn pixel's wiring. It adds 0.46 fF between IN and OUT (Cf
     grows 12%), about 12 fF on OUTP and on OUTN against the 2 fF
     estimate (the precomparator's pole goes from 11 to 15 ns), and 0.62 fF
     between INJ and IN, so its test charge was 12% above the nominal. The
     model's block benches now read these capacitors from the extracted
     pixel in the netlist, and the INJ wiring was cut to 0.29 fF and counted
     into the bench's Cinj (previous note).
   * A first-order lag on OUT also delayed the discharge, which the
     transistors do not, since the loop follows the feedback's slow current
     with little charge left on IN. The rise now moves the test charge onto
     Cf, and the discharge acts on Cf directly.
   * During a large pulse, more charge is discharged per volt of OUT than
     the capacitor holds (5.2 fF against 4.4 fF small-signal at ff_hot),
     because the loop gain falls and IN holds some charge. Cf is now the
     charge that the DC discharge law removes along the preamplifier's own
     10 ke- pulse, from its peak down to 10% of it, per volt of OUT.
   * A ramp of OUT reads the threshold high by the ramp's rate times the
     comparator's delay (3 to 4 mV at 100 mV/us). The threshold is now
     taken from ramps at 100 and 50 mV/us, extrapolated to zero rate, which
     raised the global threshold for 1 ke- on the model from 4.8 to
     9.7 mV at ff_hot.

   With these, ``signoff sim signoff/pixel.toml model`` at commit c1b957e
   gave ToT errors at 10 ke- of -4.1%, -3.7% and -3.3% at
   tt, ss_cold and ff_hot. At 2 ke- the model is still 18 to 23% short,
   because the precomparator's lag after a pulse is longer than its
   small-signal pole, which a linear model does not follow.

Model and pixel at different thresholds
   After the circuits of the column, ``model_tot`` rose to 7.6%, 12.2% and
   6.8% at tt, ss_cold and ff_hot in ``make signoff`` on commit 6c0d7bb.
   The bench timed the drawn pixel at the model's 1 ke- setting (8.1 mV at
   ss_cold), while the pixel itself needs 10.4 mV there, so the pixel ran
   about 200 e- below 1 ke- and stayed high 10 to 14 ns longer. Scratch runs
   at ss_cold that stiffened the filtered baseline or cascode gate,
   tripled the comparator's load or restored the old element current moved
   the pixel's ToT at 10 ke- by 3% at most. The bench now tunes the pixel
   to 1 ke- at its own setting, and the errors are 3.3%, 7.5% and 2.8%
   (``signoff sim signoff/pixel.toml model``, commit 6c0d7bb's circuits).

Runs outside CI stopped by a missed row
   ``signoff sim`` exits with an error status when a row is missed, so
   ``make crossings`` stopped before its trim run and ``make curves`` after
   its model run. Their remaining runs were started by hand with the
   target's commands.

Measurement code
----------------

Transients too slow for the trim search
   A transient of the whole pixel took about 15 s for 3 us at a 0.5 ns
   step. The search decks inject at 10 ns, stop as soon as HIT rises, and
   use a 2 ns step limit for decisions, which brings a transient to about
   1.5 s. A 5 ns limit biased thresholds by about -5 e-, so 2 ns was kept.
   The ``noopiter`` option saves about 16% of each run, because plain Newton
   always failed before gmin stepping.

Late firings
   HIT fired 200 ns after the injection at ss, 85 C and 1.14 V, so a short
   quiet run could not prove that a charge was below threshold. When HIT
   fires late in a window, the window doubles (up to 3.2 us) and the search
   repeats.

Operating point lost on the drawn pixel
   One of 30 trim samples stopped at code 0, where HIT rests high, because
   Newton found no operating point and ngspice fell back to a transient one,
   which the benches refuse. A starting guess with HIT high converges. A
   command bench now repeats such a run with ``.nodeset`` on HIT, first
   high and then low, and fails if neither converges.

Start-up with the column's currents on at zero supply
   ``startup`` drove the bias currents at full value from t = 0, while the
   supplies ramped from zero, and its operating point needed the transient
   fallback. The fixture now ramps the column's currents with its supply.
   The run also needs a 200 ns step limit and tighter absolute tolerances,
   because otherwise it stopped with a timestep too small on VBP_CSA or
   VBP_FB, where tens of nA flow.

Two definitions of the pixel
   The command benches included the netlist and then their own copy of
   ``circuits/pixel.spice``. ngspice 45 keeps the first definition of a
   subcircuit and ignores a later one with only a warning ("redefinition of
   .subckt a, ignored", checked with a two-line deck), so which pixel ran
   depended on the include order. The benches now take ``pixel`` from the
   netlist when it defines one and refuse any second definition, and each
   prints ``pixel_extracted``.

Recovery runs stalled on the rerouted pixel
   After INJ was rerouted, two runs of ``recovery`` (tt at the 20 us delay
   and ss_cold at 10 us) stopped with a timestep too small on VBP_CSA and
   VFBK, about 30 ns after the test charge, with the step held under 2 ns
   by breakpoints. The runs with two injections now use the tighter
   absolute tolerances of the start-up run (``abstol=1e-13``,
   ``chgtol=1e-16``), and all three corners ran through at commit 654e888.

Planted fault crashed the model bench
   Under ``wide_feedback_tail`` the model's thresholds at every OUT level of
   its fixed scan lay above the stable threshold at ss_cold (841 to
   4069 e- against 766 e-), so the stable dVTH could not be interpolated
   and the bench exited with an error instead of failing ``model_tot``
   (the faults check of the CI run on commit 977b88d). The scan now adds
   lower and higher OUT levels until it brackets the stable threshold, and
   under the fault the row gave 17.1% at ss_cold without a crash.
