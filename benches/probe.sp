Pixel probe
.include circuits/pixel.spice
.include benches/pixel_tb.spice
.param qinj=5000 dvth=25m
VINJ inj_src 0 PWL(0 {vinj_rest} 2u {vinj_rest} 2.001u {vinj_rest - qinj*qe/cinj})
RINJ inj_src inj 50
.control
save v(xdut.out) v(xdut.xpc.inp) v(xdut.xpc.inn) v(xdut.outp) v(xdut.outn) v(hit) v(in) v(xdut.xcmp.x) v(xdut.xcmp.y)
tran 0.5n 3u
meas tran out0 find v(xdut.out) at=1.9u
meas tran in0 find v(in) at=1.9u
meas tran inp0 find v(xdut.xpc.inp) at=1.9u
meas tran outp0 find v(xdut.outp) at=1.9u
meas tran outn0 find v(xdut.outn) at=1.9u
meas tran outmax max v(xdut.out) from=2u to=3u
meas tran inpmax max v(xdut.xpc.inp) from=2u to=3u
meas tran hitmax max v(hit) from=2u to=3u
meas tran hit0 find v(hit) at=1.9u
meas tran ton when v(hit)=0.6 rise=1
meas tran toff when v(hit)=0.6 fall=1
wrdata probe.txt v(xdut.out) v(xdut.xpc.inp) v(xdut.xpc.inn) v(xdut.outp) v(xdut.outn) v(hit)
.endc
.end
