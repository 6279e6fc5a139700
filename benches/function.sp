Pixel hit counting
.include circuits/pixel.spice
.include benches/column_tb.spice
.include benches/pixel_tb.spice

* fixed threshold near 1 ke-
.param dvth=13m

* burst of 300 e-, 2 ke-, 5 ke-, 20 ke- and 2 ke-, 5 us apart
.param q1=300 q2=2000 q3=5000 q4=20000 q5=2000
.param v1={vinj_rest - q1*qe/cinj}
.param v2={v1 - q2*qe/cinj}
.param v3={v2 - q3*qe/cinj}
.param v4={v3 - q4*qe/cinj}
.param v5={v4 - q5*qe/cinj}
VINJ inj_src 0 PWL(0 {vinj_rest} 1u {vinj_rest} 1.001u {v1} 6u {v1} 6.001u {v2}
+ 11u {v2} 11.001u {v3} 16u {v3} 16.001u {v4} 21u {v4} 21.001u {v5})
RINJ inj_src inj 50

* three more ripple stages after the fixture's first
XCNT1 cnt1 cnt1_n cnt0_n cnt1_n rstb vddb 0 sg13g2_dfrbp_1
XCNT2 cnt2 cnt2_n cnt1_n cnt2_n rstb vddb 0 sg13g2_dfrbp_1
XCNT3 cnt3 cnt3_n cnt2_n cnt3_n rstb vddb 0 sg13g2_dfrbp_1

* Tighten the tolerance for the counter flip-flops, because at the default a
* 2 ns step across HIT's edge let them settle in the wrong state.
.option reltol=1e-5

.control
save v(hit) v(cnt0) v(cnt1) v(cnt2) v(cnt3) v(vddb)
tran 5n 25u

* time over threshold in each 5 us window
meas tran vsup find v(vddb) at=24u
meas tran hit1 integ v(hit) from=1u to=6u
meas tran hit2 integ v(hit) from=6u to=11u
meas tran hit3 integ v(hit) from=11u to=16u
meas tran hit4 integ v(hit) from=16u to=21u
meas tran hit5 integ v(hit) from=21u to=25u
let tot1 = hit1/vsup*1e9
let tot2 = hit2/vsup*1e9
let tot3 = hit3/vsup*1e9
let tot4 = hit4/vsup*1e9
let tot5 = hit5/vsup*1e9

* counter state at the end
meas tran q0 find v(cnt0) at=24.9u
meas tran q1 find v(cnt1) at=24.9u
meas tran q2 find v(cnt2) at=24.9u
meas tran q3 find v(cnt3) at=24.9u
let bit0 = q0 gt vsup/2
let bit1 = q1 gt vsup/2
let bit2 = q2 gt vsup/2
let bit3 = q3 gt vsup/2
let hit_count = bit0 + 2*bit1 + 4*bit2 + 8*bit3

* errors: wrong count, then each ToT out of order
let count_errors = abs(hit_count - 4)
let count_errors = count_errors + (tot1 gt 1)
let count_errors = count_errors + (tot2 ge tot3)
let count_errors = count_errors + (tot3 ge tot4)
let count_errors = count_errors + (tot5 ge tot3)
let count_errors = count_errors + (tot2 lt 1) + (tot5 lt 1)
echo "hit_count = $&hit_count"
echo "tot_300_ns = $&tot1"
echo "tot_2k_ns = $&tot2"
echo "tot_5k_ns = $&tot3"
echo "tot_20k_ns = $&tot4"
echo "tot_2k_again_ns = $&tot5"
echo "count_errors = $&count_errors"
.endc
.end
