* Other pixels of the column

* Hang the other pixels on the far end of every line, as one drawn pixel
* copied with m, which is fine for a load. They are quiet on rails of
* their own, so that the column's own current can be read.
.param column_pixels=256 column_tested=1
VDDR vddr 0 PWL(0 {vdd*supply_start} {supply_ramp} {vdd})
XREST inr injr hitr trimr_high trimr_low trimr_low trimr_low trimr_low vth
+ vbp_csa vcas vbp_fb vbn_lp vfbk vbp_pc vbp_cmp vbp_dac vref vbr vddr 0 pixel m={column_pixels-column_tested}
CDETR inr 0 {cdet*(column_pixels-column_tested)}

VINJR injr 0 PWL(0 0 20u {vinj_rest})
VTRIMRH trimr_high 0 PWL(0 {vdd*supply_start} {supply_ramp} {vdd})
VTRIMRL trimr_low 0 0
CHITR hitr 0 {2f*(column_pixels-column_tested)}

* Give the kit's MIM an m once, shorted here. ngspice passes XREST's m
* only into subcircuits that some instance calls with m, and cap_cmim
* declares none, so each MIM of the other pixels would count once.
XMIMM 0 0 cap_cmim w=1.8u l=1.8u m=1
