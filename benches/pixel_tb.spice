* Pixel in the column fixture

* detector, leakage drawn out of IN
CDET in 0 {cdet}
ILEAK in 0 {ileak}

* device under test
XDUT in inj hit trim4 trim3 trim2 trim1 trim0 vth
+ vbp_csa vcas vbp_fb vbn_lp vfbk vbp_pc vbp_cmp vbp_dac vref vbr vddp 0 pixel

* first counter stage, the load on HIT
XCNT0 cnt0 cnt0_n hit cnt0_n rstb vddb 0 sg13g2_dfrbp_1
