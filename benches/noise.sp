Pixel ENC from .noise
.include circuits/pixel.spice
.include benches/column_tb.spice
.include benches/pixel_tb.spice

* inject 1 ke- with a 1 ns falling step at 20 ns, AC input for .noise
.param qinj=1000
VINJ inj_src 0 dc {vinj_rest} ac 1 PWL(0 {vinj_rest} 20n {vinj_rest} 21n {vinj_rest - qinj*qe/cinj})
RINJ inj_src inj 50

.control

* integrate the output noise, and keep each source's share
noise v(xdut.outp, xdut.outn) VINJ dec 20 1k 10G 1000
setplot noise2
let noise_uv = onoise_total*1e6
print all > noise_contributions.txt

* measure the peak of the 1 ke- response
save v(xdut.outp) v(xdut.outn) v(xdut.out)
tran 0.5n 320n
let vdiff = v(xdut.outp) - v(xdut.outn)
meas tran diff0 find vdiff at=19n
meas tran diffmax max vdiff from=20n to=320n
meas tran out0 find v(xdut.out) at=19n
meas tran outmax max v(xdut.out) from=20n to=320n
let peak_mv = (diffmax - diff0)*1e3
let out_peak_mv = (outmax - out0)*1e3
let enc_e = noise2.onoise_total/(diffmax - diff0)*1000

* print the figures
echo "noise_uv = $&noise2.noise_uv"
echo "peak_mv = $&peak_mv"
echo "out_peak_mv = $&out_peak_mv"
echo "enc_e = $&enc_e"
.endc
.end
