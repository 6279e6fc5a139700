* Other pixels of the column

* Hang the bias loads of the other 255 pixels on the far end of every
* line, as one drawn pixel copied with m. The copies share one mismatch
* draw, which a load does not need. They sit on the foot's rails, quiet,
* with INJ at rest, code 16 and their own detectors.
.param column_pixels=256
XREST inr injr hitr trimr_high trimr_low trimr_low trimr_low trimr_low vth
+ vbp_csa vcas vbp_fb vbn_lp vfbk vbp_pc vbp_cmp vbp_dac vref vbr vddb 0 pixel m={column_pixels-1}
CDETR inr 0 {cdet*(column_pixels-1)}
VINJR injr 0 {vinj_rest}
VTRIMRH trimr_high 0 {vdd}
VTRIMRL trimr_low 0 0
CHITR hitr 0 {2f*(column_pixels-1)}
