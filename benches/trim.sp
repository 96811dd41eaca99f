bitimage-filter trim sweep
.param code=7
.include $ROOT/ip/bif_pole2.sp
.include $ROOT/ip/bif_pole3.sp
.include $ROOT/ip/bitimage_filter.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/trim_code.sp
vsupply vdd 0 {vdd}

* SIGNAL, Q LAGGING I
isig_ip 0 iip dc 0 ac 1u 0
isig_in 0 iin dc 0 ac 1u 180
isig_qp 0 iqp dc 0 ac 1u -90
isig_qn 0 iqn dc 0 ac 1u 90

.control
set wr_vecnames
set wr_singlescale
let code = 0
while code < 16
  alterparam code = $&code
  reset
  ac lin 401 1meg 3meg
  let i_re = real(v(oip) - v(oin))
  let i_im = imag(v(oip) - v(oin))
  set tag = "$&code"
  wrdata trim_{$tag}.txt i_re i_im
  setplot const
  let code = code + 1
end
.endc
.end
