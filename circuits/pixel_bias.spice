* Pixel bias masters

* The bench's bias currents enter or leave at the lines. Most lines are the
* gate node of a diode-connected master that the pixels mirror; VFBK, VREF
* and VBR are set as the notes below say.
.subckt pixel_bias VBP_CSA VCAS VBP_FB VBN_LP VFBK VBP_PC VBP_CMP VBP_DAC VREF VBR VDD VSS

* preamp and feedback masters
* CSA load and tail masters, same size as the pixel devices
XMCSA VBP_CSA VBP_CSA VDD VDD sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMFB VBP_FB VBP_FB VDD VDD sg13_lv_pmos w=0.15u l=6u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* cascode gate, 0.6u/4.5u at 2 uA in strong inversion: both gate drops
* follow the same threshold, so N1 = VCAS - VGS(M2) only rises with
* temperature, from 0.11 V at -40 C to 0.22 V at 85 C
XMCAS VCAS VCAS VSS VSS sg13_lv_nmos w=0.6u l=4.5u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* low-pass replica: four units of the pixel's 0.15u/20u element over four
* of its 0.15u/10u diode, both at 15 nA. NLP sits below the pixel's NA,
* so each pixel unit is biased below the replica's gate drop.
XMLPR VBN_LP VBN_LP NLP VSS sg13_lv_nmos w=0.6u l=20u ng=4 ad=0.114p as=0.159p pd=2.12u ps=3.02u
XMLPD NLP NLP VSS VSS sg13_lv_nmos w=0.6u l=10u ng=4 ad=0.114p as=0.159p pd=2.12u ps=3.02u

* Set the baseline reference with a poly resistor, not a diode: 0.42 V from
* 4 uA, within 10% at every corner. A diode falls 70 mV at ff_hot, where N1
* is highest, and rises as much at ss_cold, where the swing is short. A MOS
* channel held on by VDD tracked better but left triode at ss and 85 C.
XRFBK VFBK VSS VSS rppd w=0.5u l=206u

* precomparator, DAC and comparator masters

* tails, 1/7 of the precomparator's and equal to the comparator's
XMPC VBP_PC VBP_PC VDD VDD sg13_lv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMCMP VBP_CMP VBP_CMP VDD VDD sg13_lv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* DAC master, four fingers of the 0.3u/4u unit
XMDAC VBP_DAC VBP_DAC VDD VDD sg13_lv_pmos w=1.2u l=4u ng=4 ad=0.228p as=0.318p pd=2.72u ps=3.92u

* Bias element replica. At ff_hot the elements need VGS near -0.15 V, which
* no diode-connected replica can give, so the replica is a follower instead:
* 100 element fingers with the elements' gate line VBR on their gates and
* VREF as their source. XMREF sinks a copy of ib_br from VREF, so the replica
* sets VREF one element VGS below VBR, and each element carries 1/100 of
* ib_br at VDS = 0. VREF draws no DC current in the pixels. XMBR and XMREF
* are long so that the copy holds with XMREF's drain at VREF. Their W/L of
* 1/267 sets VBR, and so VREF, about 75 mV higher than a 0.3u/8u pair did,
* because at ss, 85 C and 1.14 V the precomparator pair's drains sat only
* 66 mV below its tail, its gain fell to 1.2 and the walk grew to 27 ns.
XMBR VBR VBR VSS VSS sg13_lv_nmos w=0.15u l=40u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMREF VREF VBR VSS VSS sg13_lv_nmos w=0.15u l=40u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMRE NRD VBR VREF VSS sg13_lv_nmos w=15u l=5u ng=100 ad=2.85p as=2.895p pd=53u ps=53.9u

* Power-up hold. The elements recover from a positive step at only UT/tau,
* about 0.6 mV/us, so OUT and VFBK must settle while they are still strong.
* The replica's drain stays open until a DAC unit (3 nA) has charged 0.29 pF
* to the inverter threshold, about 60 us after the supply. Until then XMREF
* holds VREF near ground, VBR - VREF is over 0.1 V and the elements are 30
* times stronger. VREF then rises and the inputs follow it from below, which
* is their fast direction.
XMTS NT VBP_DAC VDD VDD sg13_lv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCT NT VSS cap_cmim w=13.8u l=13.8u
XMTP NTB NT VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMTN NTB NT VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMSW NRD NTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends pixel_bias
