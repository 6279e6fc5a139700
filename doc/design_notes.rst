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
