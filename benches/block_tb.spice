* Block testbench fixtures

* Precomparator, DAC and comparator, the preamplifier replaced by the INJ
* driver. The driver stands for the preamplifier output and reaches OUT
* through 20 kOhm. The VFBK load stands for the line and the feedback
* pair's gate. The wire loads are estimates, which the model bench
* replaces with the drawn pixel's.
.subckt precomp_fixture IN INJ HIT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VTH
+ VBP_CSA VCAS VBP_FB VBN_LP VFBK VBP_PC VBP_CMP VBP_DAC VREF VBR VDD VSS
+ c_out=4f c_vfbk=5f c_outp=2f c_outn=2f c_hit=3f
RDRV INJ OUT 20k
RIN IN VSS 1meg
XPC OUT VFBK VREF VTH VBR VCAS VBP_PC VBP_DAC BASE CAS OUTP OUTN VDD VSS precomp
XDAC TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBP_DAC OUTP OUTN VDD VSS trim_dac
XCMP OUTP OUTN VBP_CMP HIT VDD VSS comparator
XWOUT OUT VSS cparasitic c={c_out}
XWVFBK VFBK VSS cparasitic c={c_vfbk}
XWOUTP OUTP VSS cparasitic c={c_outp}
XWOUTN OUTN VSS cparasitic c={c_outn}
XWHIT HIT VSS cparasitic c={c_hit}
.ends precomp_fixture

* Precomparator, DAC and comparator, the comparator driven from OUTN. The
* step source VOD sits on OUTN, so both inputs see the precomparator's
* common mode and output resistance. OUT rests at the preamplifier baseline.
.param vtrip=0 vod=0.01 vunder=0.05 vsweep=0 tramp=3u
.subckt comparator_fixture IN INJ HIT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VTH
+ VBP_CSA VCAS VBP_FB VBN_LP VFBK VBP_PC VBP_CMP VBP_DAC VREF VBR VDD VSS
+ c_out=4f c_vfbk=5f c_outp=2f c_outn=2f c_hit=3f
RDRV INJ OUT 20k
RIN IN VSS 1meg
XPC OUT VFBK VREF VTH VBR VCAS VBP_PC VBP_DAC BASE CAS OUTP OUTN VDD VSS precomp
XDAC TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBP_DAC OUTP OUTN VDD VSS trim_dac
VOD CMPP OUTN PWL(0 {vtrip-vunder-vsweep} 0.3u {vtrip-vunder-vsweep} {0.3u+tramp} {vtrip-vunder+vsweep}
+ {0.5u+tramp} {vtrip-vunder+vsweep} {0.501u+tramp} {vtrip+vod})
XCMP CMPP OUTN VBP_CMP HIT VDD VSS comparator
XWOUT OUT VSS cparasitic c={c_out}
XWVFBK VFBK VSS cparasitic c={c_vfbk}
XWOUTP CMPP VSS cparasitic c={c_outp}
XWOUTN OUTN VSS cparasitic c={c_outn}
XWHIT HIT VSS cparasitic c={c_hit}
.ends comparator_fixture
