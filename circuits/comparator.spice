* Comparator

.subckt comparator OUTP OUTN VBP_CMP HIT VDD VSS

* tail, 0.8 uA: X charges with the pair's current
XMT TAIL VBP_CMP VDD VDD sg13_lv_pmos w=1.6u l=2u ad=0.544p as=0.544p pd=3.88u ps=3.88u

* PMOS pair near weak inversion, wells on the tail to drop the body effect.
* W/L = 4 for gm, 1 um2 for 3 mV of offset before the precomparator gain.
XMA D1 OUTP TAIL TAIL sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMB X OUTN TAIL TAIL sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Mirror. X charges with only gm times the overdrive, so the devices on X
* are kept narrow. 1.2 um2 brings their offset, divided by the
* precomparator gain, down to that of the precomparator pair.
XML1 D1 D1 VSS VSS sg13_lv_nmos w=0.8u l=1.5u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XML2 X D1 VSS VSS sg13_lv_nmos w=0.8u l=1.5u ad=0.272p as=0.272p pd=2.28u ps=2.28u

* Common-source stage, 0.2 uA load. Half the mirror device's width at half
* its current, so it switches where X equals D1. 0.5 um keeps X light.
XMCS Y X VSS VSS sg13_lv_nmos w=0.4u l=0.5u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMCL Y VBP_CMP VDD VDD sg13_lv_pmos w=0.4u l=2u ad=0.136p as=0.136p pd=1.48u ps=1.48u

* output inverter
XMIP HIT Y VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMIN HIT Y VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* tail line to the pixel's VDD
XDP VDD VBP_CMP VDD VDD sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends comparator
