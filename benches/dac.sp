bitimage-filter trim DAC steps in the whole circuit
.param code=0
.include $ROOT/ip/bif_pole2.sp
.include $ROOT/ip/bif_pole3.sp
.include $ROOT/ip/bitimage_filter.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/trim_code.sp
vsupply vdd 0 {vdd}

* IB is read from one cell's current source at each code, with every load and the receivers in place.
.control
let code = 0
let ib = vector(16)
while code < 16
  alterparam code = $&code
  reset
  op
  let now = abs(@m.xdut.xpole2.xmain_i1.xsource_p.msky130_fd_pr__pfet_01v8[id])
  set nowset = $&now
  setplot const
  let ib[code] = $nowset
  let code = code + 1
end
let ib_code0_ua = ib[0]*1e6
let ib_code7_ua = ib[7]*1e6
let ib_code15_ua = ib[15]*1e6
let range_ratio = ib[15]/ib[0]
let steps = ib[1,15]/ib[0,14]
let step_min_pct = (vecmin(steps) - 1)*100
let step_max_pct = (vecmax(steps) - 1)*100
print ib_code0_ua ib_code7_ua ib_code15_ua range_ratio step_min_pct step_max_pct
.endc
.end
