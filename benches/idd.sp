bitimage-filter supply current
.param code=7
.include $ROOT/ip/bif_pole2.sp
.include $ROOT/ip/bif_pole3.sp
.include $ROOT/ip/bitimage_filter.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/trim_code.sp

* SUPPLY RAMP
vsupply vdd 0 pwl(0 0 5u {vdd})

* The mixer's DC current flows in, but no signal.
.control
save vsupply#branch
tran 10n 50u
meas tran idd_avg avg i(vsupply) from=40u to=50u
let idd_ua = -idd_avg*1e6
print idd_ua
.endc
.end
