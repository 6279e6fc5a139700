* Column testbench fixture

.param cdet=100f ileak=0 dvth=12m trim=16
.param cinj_w=1.8 cinj_l=1.8

* Count the 0.29 fF that the drawn pixel's INJ wiring adds between INJ and
* IN into Cinj, so that the test charge is exact on the drawn pixel. The
* model bench prints how far the charge it measures is from the nominal.
.param cinj_wiring=0.29f
.param cinj={cap_carea*cinj_w*cinj_l + 40e-18*2*(cinj_w+cinj_l) + cinj_wiring}
.param qe=1.602177e-19 vinj_rest=1.0

* bias currents, k times one copy's on driven lines
.param ib_csa=4u ib_cas=2u ib_fb=30n ib_lp=15n ib_fbk=4u
.param ib_pc=0.135u ib_cmp=0.5u ib_dac=16.2n ib_br=5n ib_hold=2.5n
.param k_fb=32 k_lp=32 k_pc=8 k_cmp=4 k_dac=64 k_br=64

* Supplies, the pixel's apart so that its current can be read. Its rails
* sit rail_drop inside the foot's, as at the far end of the column.
.param supply_start=1 supply_ramp=1n rail_drop=0
.param supply_step=0 vss_step=0 return_step=0 step_time=1 step_rise=1n
VDDP vddp 0 PWL(0 {(vdd-rail_drop)*supply_start} {supply_ramp} {vdd-rail_drop} {step_time} {vdd-rail_drop}
+ {step_time+step_rise} {vdd-rail_drop+supply_step})
VSSP vssp 0 PWL(0 {rail_drop*supply_start} {supply_ramp} {rail_drop} {step_time} {rail_drop}
+ {step_time+step_rise} {rail_drop+vss_step})
VRET ret 0 PWL(0 {rail_drop*supply_start} {supply_ramp} {rail_drop} {step_time} {rail_drop}
+ {step_time+step_rise} {rail_drop+return_step})
VDDB vddb 0 PWL(0 {vdd*supply_start} {supply_ramp} {vdd})

* column bias at the foot
IBCSA vbp_csa_foot 0 PWL(0 {ib_csa*supply_start} {supply_ramp} {ib_csa})
IBCAS vddb vcas_foot PWL(0 {ib_cas*supply_start} {supply_ramp} {ib_cas})
IBFB vbp_fb_foot 0 PWL(0 {k_fb*ib_fb*supply_start} {supply_ramp} {k_fb*ib_fb})
IBLP vddb vbn_lp_foot PWL(0 {k_lp*ib_lp*supply_start} {supply_ramp} {k_lp*ib_lp})
IBFBK vddb vfbk_foot PWL(0 {ib_fbk*supply_start} {supply_ramp} {ib_fbk})
IBPC vbp_pc_foot 0 PWL(0 {k_pc*ib_pc*supply_start} {supply_ramp} {k_pc*ib_pc})
IBCMP vbp_cmp_foot 0 PWL(0 {k_cmp*ib_cmp*supply_start} {supply_ramp} {k_cmp*ib_cmp})
IBDAC vbp_dac_foot 0 PWL(0 {k_dac*ib_dac*supply_start} {supply_ramp} {k_dac*ib_dac})
IBBR vddb vbr_foot PWL(0 {k_br*ib_br*supply_start} {supply_ramp} {k_br*ib_br})
IBHOLD hold 0 PWL(0 {ib_hold*supply_start} {supply_ramp} {ib_hold})
XBIAS vbp_csa_foot vcas_foot vbp_fb_foot vbn_lp_foot vfbk_foot vbp_pc_foot vbp_cmp_foot
+ vbp_dac_foot vref_foot vbr_foot hold vddb 0 pixel_bias

* global threshold stacked on VREF
VDVTH vth_src vref_foot {dvth}
RVTH vth_src vth_foot 1k

* Run each line 14 mm up the column: 0.26 um of Metal4, with 0.1 fF/um
* for the 25 um of each pitch that the drawn pixel leaves out.
.param line_r=4.7k line_c=0.64p
.subckt column_line FOOT FAR
XC1 FOOT 0 cparasitic c={line_c/4}
XR1 FOOT MID Rparasitic r={line_r/2}
XC2 MID 0 cparasitic c={line_c/2}
XR2 MID FAR Rparasitic r={line_r/2}
XC3 FAR 0 cparasitic c={line_c/4}
.ends column_line
XLCSA vbp_csa_foot vbp_csa column_line
XLCAS vcas_foot vcas column_line
XLFB vbp_fb_foot vbp_fb column_line
XLLP vbn_lp_foot vbn_lp column_line
XLFBK vfbk_foot vfbk column_line
XLPC vbp_pc_foot vbp_pc column_line
XLCMP vbp_cmp_foot vbp_cmp column_line
XLDAC vbp_dac_foot vbp_dac column_line
XLREF vref_foot vref column_line
XLBR vbr_foot vbr column_line
XLTH vth_foot vth column_line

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
