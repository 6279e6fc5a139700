CSA loop gain at OUT
.include circuits/pixel.spice
.include benches/column_tb.spice
.include benches/pixel_tb.spice

* hold INJ at rest
VINJ inj_src 0 {vinj_rest}
RINJ inj_src inj 50

* Probe the loop across the resistor that separates the amplifier drains
* (DRAIN) from OUT. Two shunt injections give the two-port of the closed loop,
* from which the series element, the loads on both sides and the forward
* gain are solved, so the DC point is untouched and the resistor value need
* not be known.
IPQ 0 xdut.xcsa.drain dc 0 ac 1
IPP 0 xdut.out dc 0 ac 0

.control
save v(xdut.xcsa.drain) v(xdut.out)

* inject at the drains
ac dec 40 1k 10G
let zqq = v(xdut.xcsa.drain)
let zpq = v(xdut.out)

* inject at OUT
alter IPQ acmag = 0
alter IPP acmag = 1
ac dec 40 1k 10G
let zqp = v(xdut.xcsa.drain)
let zpp = v(xdut.out)

* solve the two-port for the loop gain
let det = ac1.zqq*zpp - zqp*ac1.zpq
let yseries = ac1.zpq/det
let ydrain = zpp/det - ac1.zpq/det
let yout = ac1.zqq/det - ac1.zpq/det
let yforward = ac1.zpq/det - zqp/det
let loopgain = yforward*yseries/(ydrain*yseries + yseries*yout + yout*ydrain)
let loop_db = db(loopgain)
let loop_deg = 180/pi*cph(loopgain)
let out_cap = imag(yout)/(2*pi*frequency)

* print the figures
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_at_unity find loop_deg when loop_db=0 fall=1
meas ac loop_gain_1mhz_db find loop_db at=1meg
meas ac out_cap_100mhz find out_cap at=100meg
* Wrap the margin into -180..180 degrees, because the continuous phase can
* start a turn away at low frequency (ss_cold_bcs gave 262 degrees at unity).
let phase_margin_deg = 180 + phase_at_unity
let phase_margin_deg = phase_margin_deg - 360*floor((phase_margin_deg + 180)/360)
let unity_gain_mhz = unity_hz/1e6
let out_load_ff = out_cap_100mhz*1e15
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_gain_mhz = $&unity_gain_mhz"
echo "loop_gain_1mhz_db = $&loop_gain_1mhz_db"
echo "out_load_ff = $&out_load_ff"
.endc
.end
