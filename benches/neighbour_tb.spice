* Neighbour on the same column lines

* neighbour, hit by hit_charge drawn out of its IN in 1 ns
.param column_tested=2 hit_charge=0 hit_time=100n
CDETN inn2 ret {cdet}
IHITN inn2 ret PWL(0 0 {hit_time} 0 {hit_time+0.1n} {hit_charge*qe/1n} {hit_time+1n} {hit_charge*qe/1n}
+ {hit_time+1.1n} 0)
VINJN injn 0 {vinj_rest}
XNEAR inn2 injn hitn trim4 trim3 trim2 trim1 trim0 vth
+ vbp_csa vcas vbp_fb vbn_lp vfbk vbp_pc vbp_cmp vbp_dac vref vbr vddp vssp pixel
XCNTN cntn cntn_n hitn cntn_n rstb vddb 0 sg13g2_dfrbp_1
