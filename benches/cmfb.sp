bitimage-filter common-mode loop gain
.param code=7
.param loop=1
.param inject_v=0
.param inject_i=0
.include $ROOT/ip/bif_pole2.sp
.include $ROOT/ip/bif_pole3.sp
.include broken_top.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/trim_code.sp
vsupply vdd 0 {vdd}

* Each loop is cut between its CMFB amplifier output and its load line by a series voltage source and a
* shunt current source, and measured twice (voltage then current injection) for the exact return ratio.
.control
set wr_vecnames
set wr_singlescale
let loop = 1
while loop < 7
  set tag = "$&loop"
  alterparam loop = $&loop
  alterparam inject_v = 1
  alterparam inject_i = 0
  reset
  ac dec 20 1 1g
  let a_re = real(v(xdut.probe_a{$tag}))
  let a_im = imag(v(xdut.probe_a{$tag}))
  let b_re = real(v(xdut.probe_b{$tag}))
  let b_im = imag(v(xdut.probe_b{$tag}))
  wrdata cmfb_v{$tag}.txt a_re a_im b_re b_im
  setplot const
  alterparam inject_v = 0
  alterparam inject_i = 1
  reset
  ac dec 20 1 1g
  let i_re = real(i(v.xdut.vbreak{$tag}))
  let i_im = imag(i(v.xdut.vbreak{$tag}))
  wrdata cmfb_i{$tag}.txt i_re i_im
  setplot const
  let loop = loop + 1
end
.endc
.end
