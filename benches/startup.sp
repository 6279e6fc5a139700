Pixel start-up
.include circuits/pixel.spice
.include benches/column_tb.spice
.include benches/pixel_tb.spice

* Ramp the supplies from zero in 10 us, and release the counter's reset
* after the ramp, because a reset driven above the flip-flop's own supply
* stopped the run with a timestep too small.
.param supply_start=0 supply_ramp=10u reset_time=20u

VINJ inj_src 0 PWL(0 0 20u {vinj_rest})
RINJ inj_src inj 50

.control
save v(xdut.out) v(xdut.xpc.inp) v(xdut.xpc.inn) v(hit) v(vddp) v(vfbk) v(vref) v(vth)
* Cap the time step at 200 ns and tighten the absolute tolerances, because
* the defaults stopped the run with a timestep too small on the bias lines
* (VBP_CSA at tt, VBP_FB at ss_cold with a slow hold), whose currents are
* tens of nA.
option abstol=1e-13 chgtol=1e-16
tran 20n 400u 0 200n

* final levels at the end of the run
meas tran out_final find v(xdut.out) at=399u
meas tran inp_final find v(xdut.xpc.inp) at=399u
meas tran inn_final find v(xdut.xpc.inn) at=399u
meas tran vsup find v(vddp) at=399u
meas tran t95 when v(vddp)=0.95*vsup rise=1

* last time each node is outside its 5 mV band, or HIT is high
let out_out = abs(v(xdut.out) - out_final) gt 5m
let inp_out = abs(v(xdut.xpc.inp) - inp_final) gt 5m
let inn_out = abs(v(xdut.xpc.inn) - inn_final) gt 5m
let hit_high = v(hit) gt vsup/2
let out_last = vecmax(out_out*time)
let inp_last = vecmax(inp_out*time)
let inn_last = vecmax(inn_out*time)
let hit_last = vecmax(hit_high*time)
let settle = max(max(out_last, inp_last), max(inn_last, hit_last)) - t95

* Judge the state reached: OUT at the baseline, the precomparator inputs at
* their references and HIT low. A pixel stuck anywhere else has not settled
* within the run, so its settling time is the whole run after the ramp.
meas tran vfbk_final find v(vfbk) at=399u
meas tran vref_final find v(vref) at=399u
meas tran vth_final find v(vth) at=399u
meas tran hit_final find v(hit) at=399u
let out_offset_mv = (out_final - vfbk_final)*1e3
let inp_offset_mv = (inp_final - vref_final)*1e3
let inn_offset_mv = (inn_final - vth_final)*1e3
let state_wrong = (abs(out_offset_mv) gt 50) + (abs(inp_offset_mv) gt 20)
let state_wrong = state_wrong + (abs(inn_offset_mv) gt 20) + (hit_final gt vsup/2)
let settle_us = max(settle, (state_wrong gt 0)*(400u - t95))*1e6
echo "out_offset_mv = $&out_offset_mv"
echo "inp_offset_mv = $&inp_offset_mv"
echo "inn_offset_mv = $&inn_offset_mv"
echo "state_wrong = $&state_wrong"
echo "settle_us = $&settle_us"
.endc
.end
