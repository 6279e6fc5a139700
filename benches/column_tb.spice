* Column testbench fixture

.param cdet=100f ileak=0 dvth=12m trim=16
.param cinj_w=1.8 cinj_l=1.8

* Count the 0.29 fF that the drawn pixel's INJ wiring adds between INJ and
* IN into Cinj, so that the test charge is exact on the drawn pixel. The
* model bench prints how far the charge it measures is from the nominal.
.param cinj_wiring=0.29f
.param cinj={cap_carea*cinj_w*cinj_l + 40e-18*2*(cinj_w+cinj_l) + cinj_wiring}
.param qe=1.602177e-19 vinj_rest=1.0

* bias currents from the column, ramped with the supplies
.param ib_csa=4u ib_cas=2u ib_fb=30n ib_lp=15n ib_fbk=4u
.param ib_pc=0.1u ib_cmp=0.5u ib_dac=12n ib_br=2.9n

* Supplies, the pixel apart so that its current can be read. The pixel's
* own supply can also step by supply_step at step_time, with the column held.
.param supply_start=1 supply_ramp=1n supply_step=0 step_time=1 step_rise=1n
VDDP vddp 0 PWL(0 {vdd*supply_start} {supply_ramp} {vdd} {step_time} {vdd}
+ {step_time+step_rise} {vdd+supply_step})
VDDB vddb 0 PWL(0 {vdd*supply_start} {supply_ramp} {vdd})

* column bias
IBCSA vbp_csa 0 PWL(0 {ib_csa*supply_start} {supply_ramp} {ib_csa})
IBCAS vddb vcas PWL(0 {ib_cas*supply_start} {supply_ramp} {ib_cas})
IBFB vbp_fb 0 PWL(0 {ib_fb*supply_start} {supply_ramp} {ib_fb})
IBLP vddb vbn_lp PWL(0 {ib_lp*supply_start} {supply_ramp} {ib_lp})
IBFBK vddb vfbk PWL(0 {ib_fbk*supply_start} {supply_ramp} {ib_fbk})
IBPC vbp_pc 0 PWL(0 {ib_pc*supply_start} {supply_ramp} {ib_pc})
IBCMP vbp_cmp 0 PWL(0 {ib_cmp*supply_start} {supply_ramp} {ib_cmp})
IBDAC vbp_dac 0 PWL(0 {ib_dac*supply_start} {supply_ramp} {ib_dac})
IBBR vddb vbr PWL(0 {ib_br*supply_start} {supply_ramp} {ib_br})
XBIAS vbp_csa vcas vbp_fb vbn_lp vfbk vbp_pc vbp_cmp vbp_dac vref vbr vddb 0 pixel_bias

* global threshold stacked on VREF
VDVTH vth_src vref {dvth}
RVTH vth_src vth 1k

* static trim code through the column drivers
VTRIM4 trim4_src 0 {vdd*floor(trim/16)}
VTRIM3 trim3_src 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
VTRIM2 trim2_src 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
VTRIM1 trim1_src 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
VTRIM0 trim0_src 0 {vdd*(trim-2*floor(trim/2))}
RTRIM4 trim4_src trim4 1k
RTRIM3 trim3_src trim3 1k
RTRIM2 trim2_src trim2 1k
RTRIM1 trim1_src trim1 1k
RTRIM0 trim0_src trim0 1k

* counter reset, released at reset_time
.param reset_time=0.5u
VRSTB rstb_src 0 PWL(0 0 {reset_time} 0 {reset_time+1n} {vdd})
RRSTB rstb_src rstb 1k
