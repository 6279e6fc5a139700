* Pixel in the column fixture

* detector to the sensor's return, leakage drawn out of IN
CDET in ret {cdet}
ILEAK in ret {ileak}

* device under test
XDUT in inj hit trim4 trim3 trim2 trim1 trim0 vth
+ vbp_csa vcas vbp_fb vbn_lp vfbk vbp_pc vbp_cmp vbp_dac vref vbr vddp vssp pixel

* first counter stage, the load on HIT
XCNT0 cnt0 cnt0_n hit cnt0_n rstb vddb 0 sg13g2_dfrbp_1
