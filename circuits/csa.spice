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

* Filter the load's gate line to the pixel's own VDD, so that a step of
* the pixel's supply leaves the load current alone for microseconds. An
* NMOS, since the line sits only 0.34 V above VSS at ss_cold, its gate one
* follower drop above VBL: 3 to 4 us with the MIM, 18 us at ss and 85 C.
XRL VBP_CSA VGL VBL VSS sg13_lv_nmos w=0.15u l=20u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* Feed the follower from VCAS, because fed from VBL it stayed off at
* power-up. Its own well spares it 0.1 V of body effect.
XSL1 NS1 VCAS VDD VDD sg13_lv_pmos w=0.15u l=5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XSL2 NS2 VCAS NS1 VDD sg13_lv_pmos w=0.15u l=5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XSL3 NS3 VCAS NS2 VDD sg13_lv_pmos w=0.15u l=5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XSL4 VGL VCAS NS3 VDD sg13_lv_pmos w=0.15u l=5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XFL VSS VBL VGL VGL sg13_lv_pmos w=12u l=0.3u ng=6 ad=1.98p as=2.4p pd=15.96u ps=18.72u

* Hold VBL with a MIM, since a MOS gate's leakage would set this node.
XDP VBL VDD cap_cmim w=8.2u l=12.4u
XDC VSS VCAS VSS VSS sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends csa
