bitimage-filter two-tone intermodulation
.param code=7
.param tone1=1u
.param tone2=1u
.include $ROOT/ip/bif_pole1.sp
.include $ROOT/ip/bif_pole2.sp
.include $ROOT/ip/bif_pole3.sp
.include $ROOT/ip/bitimage_filter.sp
.include $ROOT/benches/fixture.sp
vsupply vdd 0 pwl(0 0 5u {vdd})

* TWO QUADRATURE TONES
* I carries cosines and Q sines, so Q lags I by 90 degrees at both tones.
itone1_ip 0 iip sin(0 {tone1} 1.95meg 0 0 90)
itone1_in 0 iin sin(0 {tone1} 1.95meg 0 0 270)
itone1_qp 0 iqp sin(0 {tone1} 1.95meg 0 0 0)
itone1_qn 0 iqn sin(0 {tone1} 1.95meg 0 0 180)
itone2_ip 0 iip sin(0 {tone2} 2.05meg 0 0 90)
itone2_in 0 iin sin(0 {tone2} 2.05meg 0 0 270)
itone2_qp 0 iqp sin(0 {tone2} 2.05meg 0 0 0)
itone2_qn 0 iqn sin(0 {tone2} 2.05meg 0 0 180)

.options reltol=1e-4
.control
set wr_vecnames
set wr_singlescale
save oip oin oqp oqn
tran 2n 50u 0 2n
let out_i = v(oip) - v(oin)
let out_q = v(oqp) - v(oqn)
wrdata im3.txt out_i out_q
.endc
.end
