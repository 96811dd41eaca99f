bitimage-filter power-up and image rejection in transient
.param code=7
.param tone=0.5u
.param phase_i=90
.include $ROOT/ip/bif_pole2.sp
.include $ROOT/ip/bif_pole3.sp
.include $ROOT/ip/bitimage_filter.sp
.include $ROOT/benches/fixture.sp

* SUPPLY RAMP
vsupply vdd 0 pwl(0 0 5u {vdd})

* 2 MHZ TONE
* Cosine on I and sine on Q for the signal test; phase_i = 270 inverts I for the image test.
itone_ip 0 iip sin(0 {tone} 2meg 0 0 {phase_i})
itone_in 0 iin sin(0 {tone} 2meg 0 0 {phase_i + 180})
itone_qp 0 iqp sin(0 {tone} 2meg 0 0 0)
itone_qn 0 iqn sin(0 {tone} 2meg 0 0 180)

.options reltol=1e-4
.control
set wr_vecnames
set wr_singlescale
save oip oin oqp oqn
tran 2n 50u 0 2n
let out_i = v(oip) - v(oin)
let out_q = v(oqp) - v(oqn)
wrdata tran_signal.txt out_i out_q
setplot const
alterparam phase_i = 270
reset
save oip oin oqp oqn
tran 2n 50u 0 2n
let out_i = v(oip) - v(oin)
let out_q = v(oqp) - v(oqn)
wrdata tran_image.txt out_i out_q
.endc
.end
