* Charge-sensitive preamplifier

.subckt csa IN OUT VBP_CSA VCAS VDD VSS

* input device, 12u/0.3u in 4 fingers: weak inversion gives 107 uS from
* 4 uA (91 uS at ff_hot) for 7 fF of gate. 24u gave 7 uS more but 8 e- more
* ENC at ff_hot.
XM1 N1 IN VSS VSS sg13_lv_nmos w=12u l=0.3u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u

* cascode, 6u/0.2u in weak inversion: small gate drop, and 100 uS puts the
* N1 pole above 1 GHz
XM2 DRAIN VCAS N1 VSS sg13_lv_nmos w=6u l=0.2u ad=2.04p as=2.04p pd=12.68u ps=12.68u

* load, 2u/4u mirror of the 4 uA master: strong inversion keeps its gm at a
* sixth of the input device's. VDSAT is 0.31 V at ss_cold, and OUT still
* reaches 0.5 V above its 10 nA baseline there.
XM3 DRAIN VBL VDD VDD sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Separate the drains from OUT with about 390 Ohm, so that the loop can be
* probed at OUT in simulation. Its pole with the OUT load is near 20 GHz.
XRO DRAIN OUT VSS rppd w=0.5u l=0.5u

* feedback capacitance, 1.6u x 1.6u is 4.1 fF: 15 ke- peaks near 0.4 V,
* inside the swing at ss_cold
XCF IN OUT cap_cmim w=1.6u l=1.6u

* Filter the load's gate line to the pixel's own VDD, so that a step of the
* pixel's supply leaves the load's VGS unchanged for microseconds. The
* column master alone drives the line through about 25 kOhm, which let the
* load current follow a 10 mV step within 10 ns and fire HIT at 1 ke-. The
* 0.15u/20u PMOS, held on by VSS, adds about 11 MOhm (3 us with the 5u/5u
* PMOS, which runs in strong inversion and so gives about 0.3 pF).
XRL VBP_CSA VSS VBL VDD sg13_lv_pmos w=0.15u l=20u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XDP VDD VBL VDD VDD sg13_lv_pmos w=5u l=5u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XDC VSS VCAS VSS VSS sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends csa
