bitimage-filter input-referred noise
.param code=7
.include $ROOT/ip/bif_pole1.sp
.include $ROOT/ip/bif_pole2.sp
.include $ROOT/ip/bif_pole3.sp
.include $ROOT/ip/bitimage_filter.sp
.include $ROOT/benches/fixture.sp
vsupply vdd 0 {vdd}

* SIGNAL, Q LAGGING I
isig_ip 0 iip dc 0 ac 1u 0
isig_in 0 iin dc 0 ac 1u 180
isig_qp 0 iqp dc 0 ac 1u -90
isig_qn 0 iqn dc 0 ac 1u 90

.control
set wr_vecnames
set wr_singlescale
ac lin 3 1.9meg 2.1meg
let i_re = real(v(oip) - v(oin))
let i_im = imag(v(oip) - v(oin))
wrdata noise_gain.txt i_re i_im
noise v(oip,oin) isig_ip lin 3 1.9meg 2.1meg
setplot noise1
wrdata noise_out.txt onoise_spectrum
.endc
.end
