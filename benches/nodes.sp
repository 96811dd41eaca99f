bitimage-filter node admittances
.param code=7
.param node=1
.include $ROOT/ip/bif_pole2.sp
.include $ROOT/ip/bif_pole3.sp
.include $ROOT/ip/bitimage_filter.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/trim_code.sp
vsupply vdd 0 {vdd}

* NODE INJECTION
* A differential current into one node at a time, with the receivers and the source impedance in place.
iinject_1ip 0 xdut.n1ip dc 0 ac {0.5*(node==1)}
iinject_1in 0 xdut.n1in dc 0 ac {-0.5*(node==1)}
iinject_1qp 0 xdut.n1qp dc 0 ac {0.5*(node==4)}
iinject_1qn 0 xdut.n1qn dc 0 ac {-0.5*(node==4)}
iinject_2ip 0 xdut.n2ip dc 0 ac {0.5*(node==2)}
iinject_2in 0 xdut.n2in dc 0 ac {-0.5*(node==2)}
iinject_2qp 0 xdut.n2qp dc 0 ac {0.5*(node==5)}
iinject_2qn 0 xdut.n2qn dc 0 ac {-0.5*(node==5)}
iinject_3ip 0 oip dc 0 ac {0.5*(node==3)}
iinject_3in 0 oin dc 0 ac {-0.5*(node==3)}
iinject_3qp 0 oqp dc 0 ac {0.5*(node==6)}
iinject_3qn 0 oqn dc 0 ac {-0.5*(node==6)}

.control
set wr_vecnames
set wr_singlescale
let node = 1
while node < 7
  alterparam node = $&node
  reset
  ac lin 3 1.5meg 2.5meg
  let v1i_re = real(v(xdut.n1ip) - v(xdut.n1in))
  let v1i_im = imag(v(xdut.n1ip) - v(xdut.n1in))
  let v2i_re = real(v(xdut.n2ip) - v(xdut.n2in))
  let v2i_im = imag(v(xdut.n2ip) - v(xdut.n2in))
  let v3i_re = real(v(oip) - v(oin))
  let v3i_im = imag(v(oip) - v(oin))
  let v1q_re = real(v(xdut.n1qp) - v(xdut.n1qn))
  let v1q_im = imag(v(xdut.n1qp) - v(xdut.n1qn))
  let v2q_re = real(v(xdut.n2qp) - v(xdut.n2qn))
  let v2q_im = imag(v(xdut.n2qp) - v(xdut.n2qn))
  let v3q_re = real(v(oqp) - v(oqn))
  let v3q_im = imag(v(oqp) - v(oqn))
  set tag = "$&node"
  wrdata nodes_{$tag}.txt v1i_re v1i_im v2i_re v2i_im v3i_re v3i_im v1q_re v1q_im v2q_re v2q_im v3q_re v3q_im
  setplot const
  let node = node + 1
end
.endc
.end
