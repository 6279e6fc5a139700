Pixel start-up in its column
.include circuits/pixel.spice
.include benches/column_tb.spice
.include benches/pixel_tb.spice
.include benches/column_load.spice

* Ramp the supplies from zero in 10 us, and release the counter's reset
* after the ramp, because a reset driven above the flip-flop's own supply
* stopped the run with a timestep too small.
.param supply_start=0 supply_ramp=10u reset_time=20u

VINJ inj_src 0 PWL(0 0 20u {vinj_rest})
RINJ inj_src inj 50

.control
save v(xdut.out) v(xdut.xpc.inp) v(xdut.xpc.inn) v(hit) v(vddp) v(vssp) v(vfbk) v(vref) v(vth) i(vddp) i(vddb)
* Cap the time step at 200 ns and tighten the absolute tolerances, because
* the defaults stopped the run with a timestep too small on the bias lines
* (VBP_CSA at tt, VBP_FB at ss_cold with a slow hold), whose currents are
* tens of nA.
option abstol=1e-13 chgtol=1e-16
tran 20n 600u 0 200n

* final levels, and their drift over the last 100 us
let inpn = v(xdut.xpc.inp) - v(xdut.xpc.inn)
let idd = -i(vddp)
meas tran out_final find v(xdut.out) at=599u
meas tran inpn_final find inpn at=599u
meas tran idd_final avg idd from=590u to=599u
meas tran out_before find v(xdut.out) at=499u
meas tran inpn_before find inpn at=499u
meas tran idd_before avg idd from=490u to=499u
meas tran vsup find v(vddp) at=599u
meas tran vss_final find v(vssp) at=599u
meas tran t95 when v(vddp)=0.95*vsup rise=1
meas tran column_idd avg i(vddb) from=590u to=599u
let column_current_ua = -column_idd*1e6
let out_drift_mv = (out_final - out_before)*1e3
let inpn_drift_mv = (inpn_final - inpn_before)*1e3
let idd_drift_pct = 100*(idd_final - idd_before)/idd_final

* last time each figure is outside its band, or HIT is high
let out_out = abs(v(xdut.out) - out_final) gt 5m
let inpn_out = abs(inpn - inpn_final) gt 0.2m
let idd_out = abs(idd - idd_final) gt 0.02*idd_final
let hit_high = v(hit) gt vsup/2
let out_last = vecmax(out_out*time)
let inpn_last = vecmax(inpn_out*time)
let idd_last = vecmax(idd_out*time)
let hit_last = vecmax(hit_high*time)
let settle = max(max(out_last, inpn_last), max(idd_last, hit_last)) - t95

* Judge the state reached. A pixel stuck away from its references, or
* still moving over the last 100 us, counts as not settled in the run.
meas tran vfbk_final find v(vfbk) at=599u
meas tran vref_final find v(vref) at=599u
meas tran vth_final find v(vth) at=599u
meas tran inp_final find v(xdut.xpc.inp) at=599u
meas tran inn_final find v(xdut.xpc.inn) at=599u
meas tran hit_final find v(hit) at=599u
let out_offset_mv = (out_final - vfbk_final)*1e3
let inp_offset_mv = (inp_final - vref_final)*1e3
let inn_offset_mv = (inn_final - vth_final)*1e3
let state_wrong = (abs(out_offset_mv) gt 50) + (abs(inp_offset_mv) gt 20)
let state_wrong = state_wrong + (abs(inn_offset_mv) gt 20) + (hit_final gt vsup/2)
let state_wrong = state_wrong + (abs(out_drift_mv) gt 1.25) + (abs(inpn_drift_mv) gt 0.05)
let state_wrong = state_wrong + (abs(idd_drift_pct) gt 0.5)
let settle_us = max(settle, (state_wrong gt 0)*(600u - t95))*1e6
echo "out_offset_mv = $&out_offset_mv"
echo "inp_offset_mv = $&inp_offset_mv"
echo "inn_offset_mv = $&inn_offset_mv"
echo "out_drift_mv = $&out_drift_mv"
echo "inpn_drift_mv = $&inpn_drift_mv"
echo "idd_drift_pct = $&idd_drift_pct"
echo "column_current_ua = $&column_current_ua"
echo "state_wrong = $&state_wrong"
echo "settle_us = $&settle_us"
.endc
.end
