Design notes
============

Each note keeps a failure met while the first cut of the pixel was designed,
with its cause and the fix. Figures come from ``signoff sim`` runs of the
named bench on the schematic.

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

Precomparator and trim DAC
--------------------------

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
   ``ib_dac`` was lowered from 16 to 12 nA. The half range is now 1083 e-
   at tt, a step of about 70 e- (``trim``, mean of 30 samples in the
   ``signoff run`` of commit d475d18).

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

Counter flip-flops in the wrong state
   In ``function`` the kit flip-flops of the ripple counter toggled within
   one 2 ns step at the start of HIT's falling edge, while HIT was still
   above 1.15 V, and the count came out 5 to 8 for 4 hits. A smaller step
   (1 ns, 0.5 ns) or a tighter tolerance both gave the right count, so the
   cause was the solver landing the bistable in its other state over a
   coarse step. The deck now sets ``reltol=1e-5`` with a 5 ns step limit,
   which counts correctly at all three corners in about 50 s.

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
