* Krummenacher feedback

.subckt feedback IN OUT VFBK VBP_FB VBN_LP VDD VSS

* tail IK, 1:1 mirror of the 30 nA master. 0.15u/6u runs in strong
* inversion, so the half of its noise that reaches IN is well under shot
* noise. At ss and 1.14 V it keeps only 0.12 V and IK falls 5 to 9%.
XMT TAIL VBF VDD VDD sg13_lv_pmos w=0.15u l=6u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* pair, OUT against the baseline VFBK. 0.15u/8u runs IK/2 in moderate
* inversion: the lower gm slows the small-signal decay, which raises the
* 1 ke- peak and cuts the ENC at ff_hot by about 10 e- against a weak-
* inversion pair. The 1 ke- peak moves by 2% at most with 10 nA of leakage.
XMA NA OUT TAIL VDD sg13_lv_pmos w=0.15u l=8u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMB IN VFBK TAIL VDD sg13_lv_pmos w=0.15u l=8u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* diode and compensation mirror, 0.15u/10u: NA sits at 0.23 V at 15 nA
* (0.12 V at ff_hot), high enough for the low pass below it to be biased
XMD NA NA VSS VSS sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMS IN NLP VSS VSS sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* low pass to the compensation gate: eight 0.15u/20u units in series with
* 64 fF make 31 to 37 us over the corners (20 us with 10 nA of leakage). The
* replica in the bias sets each unit below the diode voltage, and the
* series string reaches the resistance that one unit could only reach at
* a gate drop too small to track.
XMR1 NA VBN_LP NR1 VSS sg13_lv_nmos w=0.15u l=20u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMR2 NR1 VBN_LP NR2 VSS sg13_lv_nmos w=0.15u l=20u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMR3 NR2 VBN_LP NR3 VSS sg13_lv_nmos w=0.15u l=20u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMR4 NR3 VBN_LP NR4 VSS sg13_lv_nmos w=0.15u l=20u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMR5 NR4 VBN_LP NR5 VSS sg13_lv_nmos w=0.15u l=20u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMR6 NR5 VBN_LP NR6 VSS sg13_lv_nmos w=0.15u l=20u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMR7 NR6 VBN_LP NR7 VSS sg13_lv_nmos w=0.15u l=20u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMR8 NR7 VBN_LP NLP VSS sg13_lv_nmos w=0.15u l=20u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XCLP NLP VSS cap_cmim w=6u l=6u

* Filter the tail line to the pixel's own VDD, so that a supply step moves
* IK as slowly as a leakage change. The element's gate sits one follower
* drop above VBF, 1.5 to 4.3 us with the MIM, which 256 pixels share.
XRF VBP_FB VGF VBF VSS sg13_lv_nmos w=0.15u l=20u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XDF VBF VDD cap_cmim w=8u l=8u

* Feed the follower 9 nA from the line, because fed from VBF it stayed off
* at power-up.
XSF VGF VBP_FB VDD VDD sg13_lv_pmos w=0.15u l=20u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XFF VSS VBF VGF VDD sg13_lv_pmos w=8u l=0.5u ng=4 ad=1.36p as=1.7p pd=10.72u ps=13.4u

* VBN_LP gets no decoupling, because a local cap held the low pass off for
* 100 us after power-up. The baseline is filtered in the precomparator.
.ends feedback
