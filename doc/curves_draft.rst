Recovery after a large hit
--------------------------

A large hit raises the threshold seen by the hits that follow it. The
precomparator's high pass undershoots when OUT returns, and the feedback's
low-pass node drifts while OUT is high. After 20 ke- the shift of a 1 ke-
threshold is largest at 5 us of the delays run, 114 to 123 e-, below the
design budget of 200 e- at 5 us. It is still 103 to 110 e- at 10 us, and by
50 us the threshold sits 13 to 21 e- below its value with no hit. A 2 ke-
hit 5 us after the large one is 7 to 8 ns (about 8%) shorter than with no
hit before it.

.. figure:: recovery.png

   Threshold shift and ToT of 2 ke- after a 20 ke- hit, extracted pixel

.. list-table::
   :header-rows: 1

   * - Delay after 20 ke- (us)
     - 2
     - 5
     - 10
     - 20
     - 50
   * - Shift at tt (e-)
     - 72
     - 114
     - 109
     - 52
     - -13
   * - Shift at ss_cold (e-)
     - 66
     - 123
     - 110
     - 37
     - -21
   * - Shift at ff_hot (e-)
     - 72
     - 114
     - 103
     - 34
     - -21

The ``recovery`` bench sets dVTH for a 1 ke- threshold at its corner, finds
the threshold of a test charge injected 2 to 50 us after 20 ke-, and
subtracts the threshold found in the same testbench with no hit. INJ rests
high, and both charges are 1 ns falling edges. Each threshold is found to
10 e-, so a shift is known to about 10 e-. The figures come from
``signoff sim -j 2 signoff/pixel.toml recovery --corner tt,ss_cold,ff_hot``
on commit 5ce1c80 (about 320 s of CPU a corner). The bench was run without
leakage, and not at the crossing corners.

ENC against detector capacitance
--------------------------------

ENC grows almost linearly with Cdet, by 0.18 to 0.22 e- per fF. At zero
Cdet 80 to 102 e- remain, mostly the feedback's parallel noise, which does
not fall with Cdet (design notes, "Noise by block"). At 200 fF the ENC is
142 e- at ff_hot, still below the specification's 150 e-, which applies at
100 fF. The ENC is the .noise output at OUTP-OUTN over the peak of the 1 ke-
response, from
``signoff sim -j 2 signoff/pixel.toml noise --corner tt,ss_cold,ff_hot --at cdet=0f,50f,100f,150f,200f``
on commit 5ce1c80.

.. figure:: enc_cdet.png

   ENC against Cdet, extracted pixel

.. list-table::
   :header-rows: 1

   * - Cdet (fF)
     - 0
     - 50
     - 100
     - 150
     - 200
   * - ENC at tt (e- rms)
     - 93.9
     - 100.6
     - 109.7
     - 119.8
     - 130.1
   * - ENC at ss_cold (e- rms)
     - 80.1
     - 89.2
     - 100.3
     - 111.8
     - 123.4
   * - ENC at ff_hot (e- rms)
     - 101.7
     - 109.2
     - 119.7
     - 130.9
     - 142.1
