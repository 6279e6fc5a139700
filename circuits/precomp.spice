* Precomparator

.subckt precomp OUT VFBK VREF VTH VBR VCAS VBP_PC VBP_DAC BASE CAS OUTP OUTN VDD VSS

* Coupling capacitors, 29.7 fF each, bottom plates on the driven side. At
* 20 fF the pair's gate and the tail's pull on INN through it left only half
* of the OUT step across the pair, and every offset is referred back through
* that loss. 30 fF leaves 0.62.
XCCP INP OUT cap_cmim w=4.4u l=4.4u
XCCN INN BASE cap_cmim w=4.4u l=4.4u

* Input bias elements. Each matches one finger of the replica in pixel_bias,
* so it carries 1/100 of ib_br (5 nA) forward and its resistance is about
* UT/50 pA = 0.5 GOhm, for a high pass of 21 to 25 us. Positive steps at
* INP saturate it at 50 pA, which keeps the undershoot after a large hit
* small. INN's element sits dVTH
* lower in VGS, so it gets two to settle at least as fast as INP's near a
* 1 ke- threshold.
* The elements also filter VREF and VTH to the pixel's VSS, so the lines
* get no filter of their own: a capacitor on them in every pixel would load
* the column's VREF master.
XRP INP VBR VREF VSS sg13_lv_nmos w=0.15u l=5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XRN1 INN VBR VTH VSS sg13_lv_nmos w=0.15u l=5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XRN2 INN VBR VTH VSS sg13_lv_nmos w=0.15u l=5u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* tail, 7 times the 1u/2u master, 0.7 uA
XMT TAIL VBP_PC VDD VDD sg13_lv_pmos w=7u l=2u ad=2.38p as=2.38p pd=14.68u ps=14.68u

* Pair in weak inversion, 2 um2 each for 1.6 mV of offset. A larger pair
* would lose more signal to its own gate than it gains in matching.
XMP OUTN INP TAIL VDD sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN OUTP INN TAIL VDD sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Diode loads in moderate inversion. W/L = 1/42 brings their gm down to 0.4
* of the pair's for a gain of 2.1 to 2.7, while OUTP/OUTN stay low enough
* to leave 160 mV on the comparator's tail at ss_cold. 0.15u/6.3u has a
* third of the gate of 0.26u/11u at the same W/L. The loads' own gates load
* OUTP and OUTN, and the walk of the drawn pixel reached 24.9 ns at ff_hot
* with the longer loads.
XLP OUTP OUTP VSS VSS sg13_lv_nmos w=0.15u l=6.3u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XLN OUTN OUTN VSS VSS sg13_lv_nmos w=0.15u l=6.3u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* tail line to the pixel's VDD
XDP VDD VBP_PC VDD VDD sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Bias the baseline element one diode drop above VFBK, since no column
* line sits a tracked gate drop above VFBK's poly resistor. The diode
* carries 0.28 to 0.67 nA from the DAC's line into VFBK (73 to 170 nA in a
* column of 256, 8 to 16 mV on the baseline master). The element matches
* it, about 40 to 70 MOhm at zero drop.
XBI GB VBP_DAC VDD VDD sg13_lv_pmos w=0.15u l=12u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XBD GB GB VFBK VSS sg13_lv_nmos w=0.15u l=5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XFB BASE GB VFBK VSS sg13_lv_nmos w=0.15u l=5u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* Hold the baseline to VSS with 86 fF here and 0.23 pF drawn above the
* DAC. The baseline rises with the feedback pair's tail in a hit, 1.5 mV at
* 1 ke- with the first alone and 0.5 mV with both.
XCB VSS BASE cap_cmim w=6.3u l=8.8u
XCBT VSS BASE cap_cmim w=31.6u l=4.8u

* Filter the cascode gate to VSS, so that a step of VSS moves the input
* device's drain with its source. The PMOS sits 0.25 to 0.43 V above VREF
* in the VDD well, 14 to 46 MOhm over the corners and crossings.
XFC CAS VREF VCAS VDD sg13_lv_pmos w=0.3u l=2u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* Hold the cascode gate to VSS with 61 fF here and 0.14 pF drawn above the
* csa. The gate follows the drain through the cascode's overlap unless its
* node is this stiff: with 45 fF in all the 1 ke- peak at OUT fell 9%, with
* 0.14 pF more 3%.
XCC VSS CAS cap_cmim w=4.4u l=9.2u
XCCT VSS CAS cap_cmim w=18.6u l=4.8u
.ends precomp
