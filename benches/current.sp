Pixel supply current
.include circuits/pixel.spice
.include benches/column_tb.spice
.include benches/pixel_tb.spice

* idle injection line
VINJ inj_src 0 {vinj_rest}
RINJ inj_src inj 50

.control
save i(vddp)
tran 5n 2u
meas tran idd_avg avg i(vddp) from=1u to=2u
let supply_current_ua = -idd_avg*1e6
echo "supply_current_ua = $&supply_current_ua"
.endc
.end
