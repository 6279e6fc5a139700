Comparator block
.include benches/column_tb.spice
.include benches/block_tb.spice

* fixture in place of the pixel, the first counter stage on HIT
XDUT in inj hit trim4 trim3 trim2 trim1 trim0 vth
+ vbp_csa vcas vbp_fb vbn_lp vfbk vbp_pc vbp_cmp vbp_dac vref vbr vddp 0 comparator_fixture
XCNT0 cnt0 cnt0_n hit cnt0_n rstb vddb 0 sg13g2_dfrbp_1

.param dvth=0
VINJ inj_src 0 0.4
RINJ inj_src inj 50

.control
save v(hit) v(xdut.cmpp) v(xdut.outn) v(vddp) v(xdut.xcmp.tail)
+ v(xdut.xcmp.x) v(xdut.xcmp.d1)

* Trip point from a 10 mV/us ramp of the input difference. Steps stay under
* 0.5 ns in every run, because the counter flip-flop on HIT otherwise stops
* ngspice with a timestep too small on a slow HIT edge.
alterparam vunder = 0
alterparam vsweep = 0.015
reset
tran 2n 3.3u 0 0.5n
let vin = v(xdut.cmpp) - v(xdut.outn)
meas tran trip find vin when v(hit)=0.6 rise=1
meas tran vdd_at find v(vddp) when v(hit)=0.6 rise=1
meas tran tail_at find v(xdut.xcmp.tail) when v(hit)=0.6 rise=1
let cmp_tail_margin_v = vdd_at - tail_at
echo "cmp_tail_margin_v = $&cmp_tail_margin_v"
set trip = "$&trip"

* second stage trip against the mirror's balance (X = D1)
let balance = v(xdut.xcmp.x) - v(xdut.xcmp.d1)
meas tran vin_balance find vin when balance=0 rise=1
meas tran x_at_trip find v(xdut.xcmp.x) when v(hit)=0.6 rise=1
meas tran d1_at_trip find v(xdut.xcmp.d1) when v(hit)=0.6 rise=1
let trip_over_balance_mv = 1000*(trip - vin_balance)
let x_over_d1_mv = 1000*(x_at_trip - d1_at_trip)
echo "trip_over_balance_mv = $&trip_over_balance_mv"
echo "x_over_d1_mv = $&x_over_d1_mv"

* delay from 50 mV below the trip to 10 mV and 100 mV above it
alterparam vsweep = 0
alterparam tramp = 1n
alterparam vunder = 0.05
alterparam vtrip = $trip
reset
tran 2n 0.8u 0 0.5n
let vin = v(xdut.cmpp) - v(xdut.outn)
meas tran t_in when vin=$trip rise=1
meas tran t_hit when v(hit)=0.6 rise=1
let delay_ns = 1e9*(t_hit - t_in)
echo "delay_ns = $&delay_ns"
set delay10 = "$&delay_ns"
alterparam vod = 0.1
reset
tran 2n 0.8u 0 0.5n
let vin = v(xdut.cmpp) - v(xdut.outn)
meas tran t_in when vin=$trip rise=1
meas tran t_hit when v(hit)=0.6 rise=1
let delay_100mv_ns = 1e9*(t_hit - t_in)
let overdrive_difference_ns = $delay10 - delay_100mv_ns
echo "delay_100mv_ns = $&delay_100mv_ns"
echo "overdrive_difference_ns = $&overdrive_difference_ns"
.endc
.end
