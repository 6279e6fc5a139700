Pixel start-up
.include circuits/pixel.spice
.include benches/column_tb.spice
.include benches/pixel_tb.spice

* supplies from zero in 10 us
.param supply_start=0 supply_ramp=10u

VINJ inj_src 0 PWL(0 0 20u {vinj_rest})
RINJ inj_src inj 50

.control
save v(xdut.out) v(xdut.xpc.inp) v(xdut.xpc.inn) v(hit) v(vddp)
tran 20n 400u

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
let settle_us = settle*1e6
echo "settle_us = $&settle_us"
.endc
.end
