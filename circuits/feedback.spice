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

* Filter the tail line to the pixel's own VDD with a MIM cap, 14u x 14u
* or about 0.3 pF, behind an 11 MOhm PMOS held on by VSS. The master sits
* in weak inversion, where a MOS cap gives little, and its noise on this
* line cost 5 e- of ENC at ff_hot. Without the series device a 20 mV step
* of the pixel's supply moved IK within 0.4 us, as a leakage step would.
XRF VBP_FB VSS VBF VDD sg13_lv_pmos w=0.15u l=20u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XDF VBF VDD cap_cmim w=14u l=14u

* Decouple the baseline to VSS. VBN_LP gets no decoupling: its 15 nA
* replica could not slew a local cap, which held the low pass off for
* 100 us after power-up at ff_hot, and its noise is filtered by the low
* pass itself.
.ends feedback
