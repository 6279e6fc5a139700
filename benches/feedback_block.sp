Krummenacher feedback block
.include benches/column_tb.spice

* place the csa and feedback with a precomparator and wire loads on OUT
XCSAB inb outb vbp_csa casb vddp 0 csa
XFBB fbin outb baseb vbp_fb vbn_lp vddp 0 feedback
XPCB outb vfbk vref vth vbr vcas vbp_pc vbp_dac baseb casb outpb outnb vddp 0 precomp
XWINB inb 0 cparasitic c=3f
XWOUTB outb 0 cparasitic c=4f
XCINJB injb inb cap_cmim w=1.8u l=1.8u

* Measure the feedback current with an ammeter in the bench. Positive i(VAMP)
* flows from IN into the feedback block.
VAMP inb fbin 0

* add the detector, leakage drawn out of IN
CDETB inb 0 {cdet}
ILEAKB inb 0 0

* inject qinj electrons at 50 ns
.param qinj=10000
VINJB injb_src 0 PWL(0 {vinj_rest} 50n {vinj_rest} 51n {vinj_rest - qinj*qe/cinj})
RINJB injb_src injb 50

* drive NA for the low-pass time constant
IACNA 0 xfbb.na dc 0 ac 1

.control
save v(outb) v(inb) v(xfbb.na) v(xfbb.nlp) i(vamp)

* measure the operating point and the low pass without leakage
op
set out_0 = $&v(outb)
set in_0 = $&v(inb)
set ifb_0 = $&i(vamp)
ac dec 50 10 10meg
let lp = abs(v(xfbb.nlp)/v(xfbb.na))
meas ac f_lp_0 when lp=0.7071 fall=1
set f_lp_0 = $&f_lp_0

* repeat with 10 nA drawn out of IN
alter ILEAKB dc = 10n
op
set out_leak = $&v(outb)
set in_leak = $&v(inb)
set ifb_leak = $&i(vamp)
ac dec 50 10 10meg
let lp = abs(v(xfbb.nlp)/v(xfbb.na))
meas ac f_lp_leak when lp=0.7071 fall=1
set f_lp_leak = $&f_lp_leak

* time 10 ke- above 20 mV over the baseline, with leakage
tran 1n 500n
meas tran base_leak find v(outb) at=49n
meas tran up_leak when v(outb)=base_leak+20m rise=1
meas tran down_leak when v(outb)=base_leak+20m fall=1
let tot_leak = down_leak - up_leak
set tot_leak = $&tot_leak

* and without leakage
alter ILEAKB dc = 0
tran 1n 500n
meas tran base_0 find v(outb) at=49n
meas tran peak_0 max v(outb) from=50n to=500n
meas tran up_0 when v(outb)=base_0+20m rise=1
meas tran down_0 when v(outb)=base_0+20m fall=1

* print the figures
let tau_lp_us = 1e6/(2*pi*$f_lp_0)
let tau_lp_leak_us = 1e6/(2*pi*$f_lp_leak)
let baseline_mv = $out_0*1e3
let baseline_shift_mv = ($out_leak - $out_0)*1e3
let in_shift_mv = ($in_leak - $in_0)*1e3
let fb_into_in_na = -$ifb_leak*1e9
let fb_into_in_0_na = -$ifb_0*1e9
let tot_10ke_ns = (down_0 - up_0)*1e9
let tot_10ke_leak_ns = 1e9*$tot_leak
let peak_10ke_mv = (peak_0 - base_0)*1e3
echo "tau_lp_us = $&tau_lp_us"
echo "tau_lp_leak_us = $&tau_lp_leak_us"
echo "baseline_mv = $&baseline_mv"
echo "baseline_shift_mv = $&baseline_shift_mv"
echo "in_shift_mv = $&in_shift_mv"
echo "fb_into_in_na = $&fb_into_in_na"
echo "fb_into_in_0_na = $&fb_into_in_0_na"
echo "tot_10ke_ns = $&tot_10ke_ns"
echo "tot_10ke_leak_ns = $&tot_10ke_leak_ns"
echo "peak_10ke_mv = $&peak_10ke_mv"
.endc
.end
