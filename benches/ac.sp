bitimage-filter complex response
.param code=7
.param phase_i=0
.include $ROOT/ip/bif_pole2.sp
.include $ROOT/ip/bif_pole3.sp
.include $ROOT/ip/bitimage_filter.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/trim_code.sp
vsupply vdd 0 {vdd}

* SIGNAL OR IMAGE
* The image test inverts the I input (phase_i = 180).
isig_ip 0 iip dc 0 ac 1u {phase_i}
isig_in 0 iin dc 0 ac 1u {phase_i + 180}
isig_qp 0 iqp dc 0 ac 1u -90
isig_qn 0 iqn dc 0 ac 1u 90

.control
set wr_vecnames
set wr_singlescale
op

* COMMON-MODE OFFSETS
* Each node's common mode less vcm, in mV, and the I input pin.
let offset = ((v(xdut.n1ip) + v(xdut.n1in))/2 - v(xdut.vcm))*1000
echo "cm_offset_n1i_mv = $&offset"
let offset = ((v(xdut.n1qp) + v(xdut.n1qn))/2 - v(xdut.vcm))*1000
echo "cm_offset_n1q_mv = $&offset"
let offset = ((v(xdut.n2ip) + v(xdut.n2in))/2 - v(xdut.vcm))*1000
echo "cm_offset_n2i_mv = $&offset"
let offset = ((v(xdut.n2qp) + v(xdut.n2qn))/2 - v(xdut.vcm))*1000
echo "cm_offset_n2q_mv = $&offset"
let offset = ((v(oip) + v(oin))/2 - v(xdut.vcm))*1000
echo "cm_offset_n3i_mv = $&offset"
let offset = ((v(oqp) + v(oqn))/2 - v(xdut.vcm))*1000
echo "cm_offset_n3q_mv = $&offset"
let pin = v(iip)
echo "pin_v = $&pin"

* WELL CURRENT
* The forward-biased source junctions of the input and triode devices return their current to vss through
* the lower half of the well divider, in uA.
let well = (@r.xdut.xbias.xwell_lower.rbody[i] - @r.xdut.xbias.xwell_upper.rbody[i])*1e6
echo "well_ua = $&well"
ac lin 701 0.5meg 4meg
let i_re = real(v(oip) - v(oin))
let i_im = imag(v(oip) - v(oin))
let q_re = real(v(oqp) - v(oqn))
let q_im = imag(v(oqp) - v(oqn))
wrdata ac_signal.txt i_re i_im q_re q_im
setplot const
alterparam phase_i = 180
reset
ac lin 701 0.5meg 4meg
let i_re = real(v(oip) - v(oin))
let i_im = imag(v(oip) - v(oin))
let q_re = real(v(oqp) - v(oqn))
let q_im = imag(v(oqp) - v(oqn))
wrdata ac_image.txt i_re i_im q_re q_im
.endc
.end
