Precomparator block
.include benches/column_tb.spice
.include benches/block_tb.spice

* fixture in place of the pixel, the first counter stage on HIT
XDUT in inj hit trim4 trim3 trim2 trim1 trim0 vth
+ vbp_csa vcas vbp_fb vbn_lp vfbk vbp_pc vbp_cmp vbp_dac vref vbr vddp 0 precomp_fixture
XCNT0 cnt0 cnt0_n hit cnt0_n rstb vddb 0 sg13g2_dfrbp_1

* 20 ke- preamplifier pulse: clipped at 0.6 V, then the 15 nA discharge of
* Cf (4.1 fF) brings it back 214 ns after the edge
.param vout0=0.4 t0=2u vhit=0.6 vramp=0
VINJ inj_src ramp_src DC {vout0} AC 1
+ PWL(0 {vout0} {t0} {vout0} {t0+5n} {vout0+vhit} {t0+54n} {vout0+vhit} {t0+218n} {vout0})
RINJ inj_src inj 50

* ramp for the threshold runs, 100 mV/us
VRAMP ramp_src 0 PWL(0 0 0.3u 0 1.8u {vramp})

.control
save v(xdut.out) v(xdut.xpc.inp) v(xdut.xpc.inn) v(xdut.outp) v(xdut.outn) v(hit) v(vddp) v(xdut.xpc.tail) v(xdut.xcmp.tail)

* high-pass time constant, attenuation and gain with the pair balanced
alterparam dvth = 0
reset
ac dec 20 10 1e9
let inp_gain = mag(v(xdut.xpc.inp))
let pair_gain = mag(v(xdut.outp)-v(xdut.outn))/mag(v(xdut.xpc.inp)-v(xdut.xpc.inn))
meas ac cc_attenuation find inp_gain at=1e6
meas ac diff_gain find pair_gain at=1e6
let inp_corner = cc_attenuation/sqrt(2)
meas ac f_hp when inp_gain=inp_corner rise=1
let hp_tau_us = 1e6/(2*pi*f_hp)
echo "hp_tau_us = $&hp_tau_us"

* OUT threshold at codes 16, 0 and 31 with 40 mV of dVTH, and the tail
* headroom at the code 16 crossing, where both pairs are near balance.
* Steps stay under 0.5 ns, because the counter flip-flop on HIT otherwise
* stops ngspice with a timestep too small on a slow HIT edge.
alterparam vhit = 0
alterparam vramp = 0.15
alterparam dvth = 0.04
reset
tran 2n 1.8u 0 0.5n
meas tran out_rest find v(xdut.out) at=0.25u
meas tran thr16 find v(xdut.out) when v(hit)=0.6 rise=1
meas tran vdd_at find v(vddp) when v(hit)=0.6 rise=1
meas tran pc_tail_at find v(xdut.xpc.tail) when v(hit)=0.6 rise=1
meas tran cmp_tail_at find v(xdut.xcmp.tail) when v(hit)=0.6 rise=1
let threshold_out_mv = 1e3*(thr16 - out_rest)
let pc_tail_margin_v = vdd_at - pc_tail_at
let cmp_tail_margin_v = vdd_at - cmp_tail_at
echo "threshold_out_mv = $&threshold_out_mv"
echo "pc_tail_margin_v = $&pc_tail_margin_v"
echo "cmp_tail_margin_v = $&cmp_tail_margin_v"
alterparam trim = 0
reset
tran 2n 1.8u 0 0.5n
meas tran thr0 find v(xdut.out) when v(hit)=0.6 rise=1
set thr0 = "$&thr0"
alterparam trim = 31
reset
tran 2n 1.8u 0 0.5n
meas tran thr31 find v(xdut.out) when v(hit)=0.6 rise=1
let dac_step_out_mv = 1e3*(thr31 - $thr0)/31
let dac_half_range_out_mv = 15.5*dac_step_out_mv
echo "dac_step_out_mv = $&dac_step_out_mv"
echo "dac_half_range_out_mv = $&dac_half_range_out_mv"

* undershoot at INP after the 20 ke- pulse
alterparam trim = 16
alterparam vramp = 0
alterparam vhit = 0.6
alterparam dvth = 0.025
reset
tran 10n 52u 0 50n
meas tran inp_rest find v(xdut.xpc.inp) at=1.9u
meas tran inp_low min v(xdut.xpc.inp) from=2.3u to=52u
let undershoot_mv = 1e3*(inp_rest - inp_low)
echo "undershoot_mv = $&undershoot_mv"
.endc
.end
