* Column bias

* A line that 256 pixels load more than one master can charge in the
* start-up limit has a driver: k copies of the pixel's device fed k times
* the current, so every pixel still sees its own device's gate voltage.
.subckt pixel_bias VBP_CSA VCAS VBP_FB VBN_LP VFBK VBP_PC VBP_CMP VBP_DAC VREF VBR HOLD VDD VSS

* preamp and feedback masters

* CSA load master, same size as the pixel device
XMCSA VBP_CSA VBP_CSA VDD VDD sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* feedback tail driver, k = 32 copies of the pixel's 0.15u/6u at 0.96 uA
XMFB VBP_FB VBP_FB VDD VDD sg13_lv_pmos w=4.8u l=6u ng=32 ad=0.912p as=0.939p pd=9.6u ps=9.9u

* cascode gate, 0.6u/4.5u at 2 uA in strong inversion: both gate drops
* follow the same threshold, so N1 = VCAS - VGS(M2) only rises with
* temperature, from 0.11 V at -40 C to 0.22 V at 85 C
XMCAS VCAS VCAS VSS VSS sg13_lv_nmos w=0.6u l=4.5u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* Low-pass replica driver, k = 32 copies of four element units over four
* diode units at 15 nA. NLP sits below the pixel's NA, so each pixel unit
* is biased below the replica's gate drop.
XMLPR VBN_LP VBN_LP NLP VSS sg13_lv_nmos w=19.2u l=20u ng=128 ad=3.648p as=3.702p pd=38.4u ps=39u
XMLPD NLP NLP VSS VSS sg13_lv_nmos w=19.2u l=10u ng=128 ad=3.648p as=3.702p pd=38.4u ps=39u

* Set the baseline reference with a poly resistor, not a diode: 0.42 V from
* 4 uA, within 10% at every corner. A diode falls 70 mV at ff_hot, where N1
* is highest, and rises as much at ss_cold, where the swing is short. A MOS
* channel held on by VDD tracked better but left triode at ss and 85 C.
XRFBK VFBK VSS VSS rppd w=0.5u l=206u

* precomparator, DAC and comparator masters

* precomparator tail driver, k = 8 copies of the 1u/2u master
XMPC VBP_PC VBP_PC VDD VDD sg13_lv_pmos w=8u l=2u ng=8 ad=1.52p as=1.7p pd=11.04u ps=13.04u

* comparator driver, k = 4 copies of the 1u/2u master, about 25 pF of line
XMCMP VBP_CMP VBP_CMP VDD VDD sg13_lv_pmos w=4u l=2u ng=4 ad=0.76p as=0.85p pd=5.52u ps=6.52u

* DAC driver, k = 64 copies of the four-unit master, about 50 pF of line
XMDAC VBP_DAC VBP_DAC VDD VDD sg13_lv_pmos w=76.8u l=4u ng=256 ad=14.592p as=14.649p pd=153.6u ps=154.2u

* Bias element replica, a follower, since at ff_hot the elements need a
* VGS near -0.15 V that no diode gives. XMREF sinks 64 copies of ib_br from
* VREF, so each of the 6400 element fingers carries 1/100 of ib_br at
* VDS = 0, as each pixel's element does. k = 64 feeds the 512 inputs of a
* column after the hold. W/L of 1/267 a finger in XMBR and XMREF keeps the
* precomparator pair's drains clear of its tail at ss, 85 C and 1.14 V.
XMBR VBR VBR VSS VSS sg13_lv_nmos w=9.6u l=40u ng=64 ad=1.824p as=1.878p pd=19.2u ps=19.8u
XMREF VREF VBR VSS VSS sg13_lv_nmos w=9.6u l=40u ng=64 ad=1.824p as=1.878p pd=19.2u ps=19.8u
XMRE VDD VBR VREF VSS sg13_lv_nmos w=960u l=5u ng=6400 ad=182.4p as=182.43p pd=1920u ps=1920.2u

* Hold VREF at ground for about 70 us after power-up, while OUT and VFBK
* settle, so that the elements are 30 times stronger. The inputs then
* follow VREF up from below, their fast direction. XMHD works against the
* replica, because switching the replica's drain kicked VBR.
XMHD VREF NTB VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* hold timer, on its own master
XMTR HOLD HOLD VDD VDD sg13_lv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMTS NT HOLD VDD VDD sg13_lv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCT NT VSS cap_cmim w=13.8u l=13.8u
XMTP NTB NT VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMTN NTB NT VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
.ends pixel_bias
