bitimage-filter bias start-up from a fast and a slow supply ramp
.param code=7
.param ramp=1u
.include $ROOT/ip/bif_pole2.sp
.include $ROOT/ip/bif_pole3.sp
.include $ROOT/ip/bitimage_filter.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/trim_code.sp

* SUPPLY RAMP
vsupply vdd 0 pwl(0 0 {ramp} {vdd})

* The reference current is the core diode's, read at the end of each ramp and 20 us of settling.
.control
save @m.xdut.xbias.xcore_diode.msky130_fd_pr__pfet_01v8[id]
tran 20n 21u
meas tran iref_fast avg @m.xdut.xbias.xcore_diode.msky130_fd_pr__pfet_01v8[id] from=20u to=21u
let fast_ua = abs(iref_fast)*1e6
setplot const
alterparam ramp = 1m
reset
save @m.xdut.xbias.xcore_diode.msky130_fd_pr__pfet_01v8[id]
tran 1u 1.02m 0 1u
meas tran iref_slow avg @m.xdut.xbias.xcore_diode.msky130_fd_pr__pfet_01v8[id] from=1.019m to=1.02m
let slow_ua = abs(iref_slow)*1e6
let fast_ua = tran1.fast_ua
let iref_ua = (fast_ua + slow_ua - abs(fast_ua - slow_ua))/2
print fast_ua slow_ua iref_ua
.endc
.end
