* Threshold trim DAC

.subckt trim_dac TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBP_DAC OUTP OUTN VDD VSS

* bit complements
XIP0 TB0 TRIM0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XIN0 TB0 TRIM0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XIP1 TB1 TRIM1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XIN1 TB1 TRIM1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XIP2 TB2 TRIM2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XIN2 TB2 TRIM2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XIP3 TB3 TRIM3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XIN3 TB3 TRIM3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XIP4 TB4 TRIM4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XIN4 TB4 TRIM4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* Unit sources, 4 nA each from the master's 0.3u/4u fingers. 1.2 um2 and
* 0.3u of width keep a unit within 4%, so the MSB is within 0.2 LSB. Every
* unit is its own device so that each draws its own mismatch.
XU0_0 S0 VBP_DAC VDD VDD sg13_lv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU1_0 S1 VBP_DAC VDD VDD sg13_lv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU1_1 S1 VBP_DAC VDD VDD sg13_lv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU2_0 S2 VBP_DAC VDD VDD sg13_lv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU2_1 S2 VBP_DAC VDD VDD sg13_lv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU2_2 S2 VBP_DAC VDD VDD sg13_lv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU2_3 S2 VBP_DAC VDD VDD sg13_lv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU3_0 S3 VBP_DAC VDD VDD sg13_lv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU3_1 S3 VBP_DAC VDD VDD sg13_lv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU3_2 S3 VBP_DAC VDD VDD sg13_lv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU3_3 S3 VBP_DAC VDD VDD sg13_lv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU3_4 S3 VBP_DAC VDD VDD sg13_lv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU3_5 S3 VBP_DAC VDD VDD sg13_lv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU3_6 S3 VBP_DAC VDD VDD sg13_lv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU3_7 S3 VBP_DAC VDD VDD sg13_lv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU4_0 S4 VBP_DAC VDD VDD sg13_lv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU4_1 S4 VBP_DAC VDD VDD sg13_lv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU4_2 S4 VBP_DAC VDD VDD sg13_lv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU4_3 S4 VBP_DAC VDD VDD sg13_lv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU4_4 S4 VBP_DAC VDD VDD sg13_lv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU4_5 S4 VBP_DAC VDD VDD sg13_lv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU4_6 S4 VBP_DAC VDD VDD sg13_lv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU4_7 S4 VBP_DAC VDD VDD sg13_lv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU4_8 S4 VBP_DAC VDD VDD sg13_lv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU4_9 S4 VBP_DAC VDD VDD sg13_lv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU4_10 S4 VBP_DAC VDD VDD sg13_lv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU4_11 S4 VBP_DAC VDD VDD sg13_lv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU4_12 S4 VBP_DAC VDD VDD sg13_lv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU4_13 S4 VBP_DAC VDD VDD sg13_lv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU4_14 S4 VBP_DAC VDD VDD sg13_lv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU4_15 S4 VBP_DAC VDD VDD sg13_lv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU16 S16 VBP_DAC VDD VDD sg13_lv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* steering, a set bit sends its units to OUTN and raises the threshold
XSN0 OUTN TB0 S0 VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XSP0 OUTP TRIM0 S0 VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XSN1 OUTN TB1 S1 VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XSP1 OUTP TRIM1 S1 VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XSN2 OUTN TB2 S2 VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XSP2 OUTP TRIM2 S2 VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XSN3 OUTN TB3 S3 VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XSP3 OUTP TRIM3 S3 VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XSN4 OUTN TB4 S4 VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XSP4 OUTP TRIM4 S4 VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* extra unit to OUTP, so that code 16 is balanced
XSD OUTP VSS S16 VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* unit line to the pixel's VDD
XDP VDD VBP_DAC VDD VDD sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends trim_dac
