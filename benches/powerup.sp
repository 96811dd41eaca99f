bitimage-filter common-mode settling after a supply ramp
.param code=7
.include $ROOT/ip/bif_pole2.sp
.include $ROOT/ip/bif_pole3.sp
.include $ROOT/ip/bitimage_filter.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/trim_code.sp

* SUPPLY RAMP
vsupply vdd 0 pwl(0 0 5u {vdd})

* Each node's common mode less vcm, in mV, at fixed times after the ramp starts.
.control
save xdut.n1ip xdut.n1in xdut.n1qp xdut.n1qn xdut.n2ip xdut.n2in xdut.n2qp xdut.n2qn oip oin oqp oqn xdut.vcm
tran 50n 60u 0 50n
let cm1i = ((v(xdut.n1ip) + v(xdut.n1in))/2 - v(xdut.vcm))*1000
let cm1q = ((v(xdut.n1qp) + v(xdut.n1qn))/2 - v(xdut.vcm))*1000
let cm2i = ((v(xdut.n2ip) + v(xdut.n2in))/2 - v(xdut.vcm))*1000
let cm2q = ((v(xdut.n2qp) + v(xdut.n2qn))/2 - v(xdut.vcm))*1000
let cm3i = ((v(oip) + v(oin))/2 - v(xdut.vcm))*1000
let cm3q = ((v(oqp) + v(oqn))/2 - v(xdut.vcm))*1000
let worst = abs(cm1i)
let worst = (worst + abs(cm1q) + abs(worst - abs(cm1q)))/2
let worst = (worst + abs(cm2i) + abs(worst - abs(cm2i)))/2
let worst = (worst + abs(cm2q) + abs(worst - abs(cm2q)))/2
let worst = (worst + abs(cm3i) + abs(worst - abs(cm3i)))/2
let worst = (worst + abs(cm3q) + abs(worst - abs(cm3q)))/2
meas tran cm_mv_10us find worst at=10u
meas tran cm_mv_15us find worst at=15u
meas tran cm_mv_20us find worst at=20u
meas tran cm_mv_25us find worst at=25u
meas tran cm_mv_30us find worst at=30u
meas tran cm_mv_60us find worst at=60u
.endc
.end
