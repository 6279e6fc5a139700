* Precomparator

.subckt precomp OUT VFBK VREF VTH VBR VCAS VBP_PC VBP_DAC BASE CAS OUTP OUTN VDD VSS

* Coupling capacitors, 29.7 fF each, bottom plates on the driven side. At
* 20 fF the pair's gate and the tail's pull on INN through it left only half
* of the OUT step across the pair, and every offset is referred back through
* that loss. 30 fF leaves 0.62.
XCCP INP OUT cap_cmim w=4.4u l=4.4u
XCCN INN BASE cap_cmim w=4.4u l=4.4u

* Input bias elements, one replica finger each: 50 pA, about 0.5 GOhm and
* a 21 to 25 us high pass. INN sits dVTH lower in VGS, so it gets two. They
* also filter VREF and VTH to the pixel's VSS.
XRP INP VBR VREF VSS sg13_lv_nmos w=0.15u l=5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XRN1 INN VBR VTH VSS sg13_lv_nmos w=0.15u l=5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XRN2 INN VBR VTH VSS sg13_lv_nmos w=0.15u l=5u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* tail, 7 times the 1u/2u master, 0.84 uA at tt
XMT TAIL VBP_PC VDD VDD sg13_lv_pmos w=7u l=2u ad=2.38p as=2.38p pd=14.68u ps=14.68u

* Pair in weak inversion, 2 um2 each for 1.6 mV of offset. A larger pair
* would lose more signal to its own gate than it gains in matching.
XMP OUTN INP TAIL VDD sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN OUTP INN TAIL VDD sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Diode loads, W/L = 1/31 for a gain of 2.1 to 2.5 and 0.12 V left on the
* comparator's tail at ss_cold. Minimum width keeps their gates small.
XLP OUTP OUTP VSS VSS sg13_lv_nmos w=0.15u l=4.7u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XLN OUTN OUTN VSS VSS sg13_lv_nmos w=0.15u l=4.7u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* tail line to the pixel's VDD
XDP VDD VBP_PC VDD VDD sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Filter VFBK to VSS through an element biased one diode drop above it,
* 40 to 70 MOhm. The diode draws 0.3 to 0.7 nA from the DAC line.
XBI GB VBP_DAC VDD VDD sg13_lv_pmos w=0.15u l=12u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XBD GB GB VFBK VSS sg13_lv_nmos w=0.15u l=5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XFB BASE GB VFBK VSS sg13_lv_nmos w=0.15u l=5u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* baseline hold, 0.3 pF against the feedback tail's kick
XCB VSS BASE cap_cmim w=6.3u l=8.8u
XCBT VSS BASE cap_cmim w=31.6u l=4.8u

* Filter the cascode gate to VSS, so that a VSS step moves the input
* device's drain with its source. 14 to 46 MOhm with its gate on VREF.
XFC CAS VREF VCAS VDD sg13_lv_pmos w=0.3u l=2u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* cascode gate hold, 0.2 pF against the cascode's overlap
XCC VSS CAS cap_cmim w=4.4u l=9.2u
XCCT VSS CAS cap_cmim w=18.6u l=4.8u
.ends precomp
