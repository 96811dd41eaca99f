bitimage-filter two-tone intermodulation
.param code=7
.param tone1=1u
.param tone2=1u
.include $ROOT/ip/bif_pole2.sp
.include $ROOT/ip/bif_pole3.sp
.include $ROOT/ip/bitimage_filter.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/trim_code.sp
vsupply vdd 0 pwl(0 0 5u {vdd})

* TWO QUADRATURE TONES
* I carries cosines and Q sines, so Q lags I by 90 degrees at both tones.
itone1_ip 0 iip sin(0 {tone1} 1.95meg 0 0 90)
itone1_in 0 iin sin(0 {tone1} 1.95meg 0 0 270)
itone1_qp 0 iqp sin(0 {tone1} 1.95meg 0 0 0)
itone1_qn 0 iqn sin(0 {tone1} 1.95meg 0 0 180)
itone2_ip 0 iip sin(0 {tone2} 2.05meg 0 0 90)
itone2_in 0 iin sin(0 {tone2} 2.05meg 0 0 270)
itone2_qp 0 iqp sin(0 {tone2} 2.05meg 0 0 0)
itone2_qn 0 iqn sin(0 {tone2} 2.05meg 0 0 180)

.options reltol=1e-4
.control
set wr_vecnames
set wr_singlescale
save oip oin oqp oqn xdut.n1ip xdut.n1in xdut.n1qp xdut.n1qn xdut.n2ip xdut.n2in xdut.n2qp xdut.n2qn
save @m.xdut.xpole2.xmain_i1.xsource_p.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xpole2.xmain_i1.xsource_p.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xpole2.xmain_i1.xsource_n.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xpole2.xmain_i1.xsource_n.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xpole2.xmain_i1.xsource_p.msky130_fd_pr__pfet_01v8[gds] @m.xdut.xpole2.xmain_i1.xsource_n.msky130_fd_pr__pfet_01v8[gds]
save @m.xdut.xpole2.xmain_q1.xsource_p.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xpole2.xmain_q1.xsource_p.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xpole2.xmain_q1.xsource_n.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xpole2.xmain_q1.xsource_n.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xpole2.xmain_q1.xsource_p.msky130_fd_pr__pfet_01v8[gds] @m.xdut.xpole2.xmain_q1.xsource_n.msky130_fd_pr__pfet_01v8[gds]
save @m.xdut.xreceiver_i.xfold_p5.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xreceiver_i.xfold_p5.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xreceiver_i.xfold_n5.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xreceiver_i.xfold_n5.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xreceiver_i.xfold_p5.msky130_fd_pr__nfet_01v8[gds] @m.xdut.xreceiver_i.xfold_n5.msky130_fd_pr__nfet_01v8[gds]
save @m.xdut.xreceiver_q.xfold_p5.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xreceiver_q.xfold_p5.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xreceiver_q.xfold_n5.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xreceiver_q.xfold_n5.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xreceiver_q.xfold_p5.msky130_fd_pr__nfet_01v8[gds] @m.xdut.xreceiver_q.xfold_n5.msky130_fd_pr__nfet_01v8[gds]
save @m.xdut.xpole3.xmain_i2.xsource_p.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xpole3.xmain_i2.xsource_p.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xpole3.xmain_i2.xsource_n.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xpole3.xmain_i2.xsource_n.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xpole3.xmain_i2.xsource_p.msky130_fd_pr__pfet_01v8[gds] @m.xdut.xpole3.xmain_i2.xsource_n.msky130_fd_pr__pfet_01v8[gds]
save @m.xdut.xpole3.xmain_q2.xsource_p.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xpole3.xmain_q2.xsource_p.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xpole3.xmain_q2.xsource_n.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xpole3.xmain_q2.xsource_n.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xpole3.xmain_q2.xsource_p.msky130_fd_pr__pfet_01v8[gds] @m.xdut.xpole3.xmain_q2.xsource_n.msky130_fd_pr__pfet_01v8[gds]
save @m.xdut.xpole2.xmain_i1.xload_p.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xpole2.xmain_i1.xload_p.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xpole2.xmain_i1.xload_n.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xpole2.xmain_i1.xload_n.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xpole2.xmain_i1.xload_p.msky130_fd_pr__nfet_01v8[gds] @m.xdut.xpole2.xmain_i1.xload_n.msky130_fd_pr__nfet_01v8[gds]
save @m.xdut.xpole2.xmain_q1.xload_p.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xpole2.xmain_q1.xload_p.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xpole2.xmain_q1.xload_n.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xpole2.xmain_q1.xload_n.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xpole2.xmain_q1.xload_p.msky130_fd_pr__nfet_01v8[gds] @m.xdut.xpole2.xmain_q1.xload_n.msky130_fd_pr__nfet_01v8[gds]
save @m.xdut.xpole2.xmain_i3.xsource_p.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xpole2.xmain_i3.xsource_p.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xpole2.xmain_i3.xsource_n.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xpole2.xmain_i3.xsource_n.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xpole2.xmain_i3.xsource_p.msky130_fd_pr__pfet_01v8[gds] @m.xdut.xpole2.xmain_i3.xsource_n.msky130_fd_pr__pfet_01v8[gds]
save @m.xdut.xpole2.xmain_q3.xsource_p.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xpole2.xmain_q3.xsource_p.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xpole2.xmain_q3.xsource_n.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xpole2.xmain_q3.xsource_n.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xpole2.xmain_q3.xsource_p.msky130_fd_pr__pfet_01v8[gds] @m.xdut.xpole2.xmain_q3.xsource_n.msky130_fd_pr__pfet_01v8[gds]
save @m.xdut.xpole3.xmain_i2.xload_p.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xpole3.xmain_i2.xload_p.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xpole3.xmain_i2.xload_n.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xpole3.xmain_i2.xload_n.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xpole3.xmain_i2.xload_p.msky130_fd_pr__nfet_01v8[gds] @m.xdut.xpole3.xmain_i2.xload_n.msky130_fd_pr__nfet_01v8[gds]
save @m.xdut.xpole3.xmain_q2.xload_p.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xpole3.xmain_q2.xload_p.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xpole3.xmain_q2.xload_n.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xpole3.xmain_q2.xload_n.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xpole3.xmain_q2.xload_p.msky130_fd_pr__nfet_01v8[gds] @m.xdut.xpole3.xmain_q2.xload_n.msky130_fd_pr__nfet_01v8[gds]
tran 2n 50u 0 2n
let out_i = v(oip) - v(oin)
let out_q = v(oqp) - v(oqn)
wrdata im3.txt out_i out_q

* NODE VOLTAGES AND SATURATION MARGINS
* Every node side, and the least VDS - VDSAT of four sources fed by each node (drains of the cells of
* poles 2 and 3) and of four loads on it (node 1: the receivers' folded sources on its CMFB line).
let n1ip = v(xdut.n1ip)
let n1in = v(xdut.n1in)
let n1qp = v(xdut.n1qp)
let n1qn = v(xdut.n1qn)
let n2ip = v(xdut.n2ip)
let n2in = v(xdut.n2in)
let n2qp = v(xdut.n2qp)
let n2qn = v(xdut.n2qn)
let n3ip = v(oip)
let n3in = v(oin)
let n3qp = v(oqp)
let n3qn = v(oqn)
let m0 = abs(@m.xdut.xpole2.xmain_i1.xsource_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xpole2.xmain_i1.xsource_p.msky130_fd_pr__pfet_01v8[vdsat])
let m1 = abs(@m.xdut.xpole2.xmain_i1.xsource_n.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xpole2.xmain_i1.xsource_n.msky130_fd_pr__pfet_01v8[vdsat])
let m2 = abs(@m.xdut.xpole2.xmain_q1.xsource_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xpole2.xmain_q1.xsource_p.msky130_fd_pr__pfet_01v8[vdsat])
let m3 = abs(@m.xdut.xpole2.xmain_q1.xsource_n.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xpole2.xmain_q1.xsource_n.msky130_fd_pr__pfet_01v8[vdsat])
let margin_src_n1 = (m0 + m1 - abs(m0 - m1))/2
let margin_src_n1 = (margin_src_n1 + m2 - abs(margin_src_n1 - m2))/2
let margin_src_n1 = (margin_src_n1 + m3 - abs(margin_src_n1 - m3))/2
let m0 = abs(@m.xdut.xreceiver_i.xfold_p5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xreceiver_i.xfold_p5.msky130_fd_pr__nfet_01v8[vdsat])
let m1 = abs(@m.xdut.xreceiver_i.xfold_n5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xreceiver_i.xfold_n5.msky130_fd_pr__nfet_01v8[vdsat])
let m2 = abs(@m.xdut.xreceiver_q.xfold_p5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xreceiver_q.xfold_p5.msky130_fd_pr__nfet_01v8[vdsat])
let m3 = abs(@m.xdut.xreceiver_q.xfold_n5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xreceiver_q.xfold_n5.msky130_fd_pr__nfet_01v8[vdsat])
let margin_load_n1 = (m0 + m1 - abs(m0 - m1))/2
let margin_load_n1 = (margin_load_n1 + m2 - abs(margin_load_n1 - m2))/2
let margin_load_n1 = (margin_load_n1 + m3 - abs(margin_load_n1 - m3))/2
let m0 = abs(@m.xdut.xpole3.xmain_i2.xsource_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xpole3.xmain_i2.xsource_p.msky130_fd_pr__pfet_01v8[vdsat])
let m1 = abs(@m.xdut.xpole3.xmain_i2.xsource_n.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xpole3.xmain_i2.xsource_n.msky130_fd_pr__pfet_01v8[vdsat])
let m2 = abs(@m.xdut.xpole3.xmain_q2.xsource_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xpole3.xmain_q2.xsource_p.msky130_fd_pr__pfet_01v8[vdsat])
let m3 = abs(@m.xdut.xpole3.xmain_q2.xsource_n.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xpole3.xmain_q2.xsource_n.msky130_fd_pr__pfet_01v8[vdsat])
let margin_src_n2 = (m0 + m1 - abs(m0 - m1))/2
let margin_src_n2 = (margin_src_n2 + m2 - abs(margin_src_n2 - m2))/2
let margin_src_n2 = (margin_src_n2 + m3 - abs(margin_src_n2 - m3))/2
let m0 = abs(@m.xdut.xpole2.xmain_i1.xload_p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xpole2.xmain_i1.xload_p.msky130_fd_pr__nfet_01v8[vdsat])
let m1 = abs(@m.xdut.xpole2.xmain_i1.xload_n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xpole2.xmain_i1.xload_n.msky130_fd_pr__nfet_01v8[vdsat])
let m2 = abs(@m.xdut.xpole2.xmain_q1.xload_p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xpole2.xmain_q1.xload_p.msky130_fd_pr__nfet_01v8[vdsat])
let m3 = abs(@m.xdut.xpole2.xmain_q1.xload_n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xpole2.xmain_q1.xload_n.msky130_fd_pr__nfet_01v8[vdsat])
let margin_load_n2 = (m0 + m1 - abs(m0 - m1))/2
let margin_load_n2 = (margin_load_n2 + m2 - abs(margin_load_n2 - m2))/2
let margin_load_n2 = (margin_load_n2 + m3 - abs(margin_load_n2 - m3))/2
let m0 = abs(@m.xdut.xpole2.xmain_i3.xsource_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xpole2.xmain_i3.xsource_p.msky130_fd_pr__pfet_01v8[vdsat])
let m1 = abs(@m.xdut.xpole2.xmain_i3.xsource_n.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xpole2.xmain_i3.xsource_n.msky130_fd_pr__pfet_01v8[vdsat])
let m2 = abs(@m.xdut.xpole2.xmain_q3.xsource_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xpole2.xmain_q3.xsource_p.msky130_fd_pr__pfet_01v8[vdsat])
let m3 = abs(@m.xdut.xpole2.xmain_q3.xsource_n.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xpole2.xmain_q3.xsource_n.msky130_fd_pr__pfet_01v8[vdsat])
let margin_src_n3 = (m0 + m1 - abs(m0 - m1))/2
let margin_src_n3 = (margin_src_n3 + m2 - abs(margin_src_n3 - m2))/2
let margin_src_n3 = (margin_src_n3 + m3 - abs(margin_src_n3 - m3))/2
let m0 = abs(@m.xdut.xpole3.xmain_i2.xload_p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xpole3.xmain_i2.xload_p.msky130_fd_pr__nfet_01v8[vdsat])
let m1 = abs(@m.xdut.xpole3.xmain_i2.xload_n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xpole3.xmain_i2.xload_n.msky130_fd_pr__nfet_01v8[vdsat])
let m2 = abs(@m.xdut.xpole3.xmain_q2.xload_p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xpole3.xmain_q2.xload_p.msky130_fd_pr__nfet_01v8[vdsat])
let m3 = abs(@m.xdut.xpole3.xmain_q2.xload_n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xpole3.xmain_q2.xload_n.msky130_fd_pr__nfet_01v8[vdsat])
let margin_load_n3 = (m0 + m1 - abs(m0 - m1))/2
let margin_load_n3 = (margin_load_n3 + m2 - abs(margin_load_n3 - m2))/2
let margin_load_n3 = (margin_load_n3 + m3 - abs(margin_load_n3 - m3))/2

* LARGEST OUTPUT CONDUCTANCE
* The largest gds of the four devices of each margin group above
let g0 = @m.xdut.xpole2.xmain_i1.xsource_p.msky130_fd_pr__pfet_01v8[gds]
let g1 = @m.xdut.xpole2.xmain_i1.xsource_n.msky130_fd_pr__pfet_01v8[gds]
let g2 = @m.xdut.xpole2.xmain_q1.xsource_p.msky130_fd_pr__pfet_01v8[gds]
let g3 = @m.xdut.xpole2.xmain_q1.xsource_n.msky130_fd_pr__pfet_01v8[gds]
let gds_src_n1 = (g0 + g1 + abs(g0 - g1))/2
let gds_src_n1 = (gds_src_n1 + g2 + abs(gds_src_n1 - g2))/2
let gds_src_n1 = (gds_src_n1 + g3 + abs(gds_src_n1 - g3))/2
let g0 = @m.xdut.xreceiver_i.xfold_p5.msky130_fd_pr__nfet_01v8[gds]
let g1 = @m.xdut.xreceiver_i.xfold_n5.msky130_fd_pr__nfet_01v8[gds]
let g2 = @m.xdut.xreceiver_q.xfold_p5.msky130_fd_pr__nfet_01v8[gds]
let g3 = @m.xdut.xreceiver_q.xfold_n5.msky130_fd_pr__nfet_01v8[gds]
let gds_load_n1 = (g0 + g1 + abs(g0 - g1))/2
let gds_load_n1 = (gds_load_n1 + g2 + abs(gds_load_n1 - g2))/2
let gds_load_n1 = (gds_load_n1 + g3 + abs(gds_load_n1 - g3))/2
let g0 = @m.xdut.xpole3.xmain_i2.xsource_p.msky130_fd_pr__pfet_01v8[gds]
let g1 = @m.xdut.xpole3.xmain_i2.xsource_n.msky130_fd_pr__pfet_01v8[gds]
let g2 = @m.xdut.xpole3.xmain_q2.xsource_p.msky130_fd_pr__pfet_01v8[gds]
let g3 = @m.xdut.xpole3.xmain_q2.xsource_n.msky130_fd_pr__pfet_01v8[gds]
let gds_src_n2 = (g0 + g1 + abs(g0 - g1))/2
let gds_src_n2 = (gds_src_n2 + g2 + abs(gds_src_n2 - g2))/2
let gds_src_n2 = (gds_src_n2 + g3 + abs(gds_src_n2 - g3))/2
let g0 = @m.xdut.xpole2.xmain_i1.xload_p.msky130_fd_pr__nfet_01v8[gds]
let g1 = @m.xdut.xpole2.xmain_i1.xload_n.msky130_fd_pr__nfet_01v8[gds]
let g2 = @m.xdut.xpole2.xmain_q1.xload_p.msky130_fd_pr__nfet_01v8[gds]
let g3 = @m.xdut.xpole2.xmain_q1.xload_n.msky130_fd_pr__nfet_01v8[gds]
let gds_load_n2 = (g0 + g1 + abs(g0 - g1))/2
let gds_load_n2 = (gds_load_n2 + g2 + abs(gds_load_n2 - g2))/2
let gds_load_n2 = (gds_load_n2 + g3 + abs(gds_load_n2 - g3))/2
let g0 = @m.xdut.xpole2.xmain_i3.xsource_p.msky130_fd_pr__pfet_01v8[gds]
let g1 = @m.xdut.xpole2.xmain_i3.xsource_n.msky130_fd_pr__pfet_01v8[gds]
let g2 = @m.xdut.xpole2.xmain_q3.xsource_p.msky130_fd_pr__pfet_01v8[gds]
let g3 = @m.xdut.xpole2.xmain_q3.xsource_n.msky130_fd_pr__pfet_01v8[gds]
let gds_src_n3 = (g0 + g1 + abs(g0 - g1))/2
let gds_src_n3 = (gds_src_n3 + g2 + abs(gds_src_n3 - g2))/2
let gds_src_n3 = (gds_src_n3 + g3 + abs(gds_src_n3 - g3))/2
let g0 = @m.xdut.xpole3.xmain_i2.xload_p.msky130_fd_pr__nfet_01v8[gds]
let g1 = @m.xdut.xpole3.xmain_i2.xload_n.msky130_fd_pr__nfet_01v8[gds]
let g2 = @m.xdut.xpole3.xmain_q2.xload_p.msky130_fd_pr__nfet_01v8[gds]
let g3 = @m.xdut.xpole3.xmain_q2.xload_n.msky130_fd_pr__nfet_01v8[gds]
let gds_load_n3 = (g0 + g1 + abs(g0 - g1))/2
let gds_load_n3 = (gds_load_n3 + g2 + abs(gds_load_n3 - g2))/2
let gds_load_n3 = (gds_load_n3 + g3 + abs(gds_load_n3 - g3))/2
wrdata im3_nodes.txt n1ip n1in n1qp n1qn n2ip n2in n2qp n2qn n3ip n3in n3qp n3qn
wrdata im3_margins.txt margin_src_n1 margin_load_n1 margin_src_n2 margin_load_n2 margin_src_n3 margin_load_n3
wrdata im3_gds.txt gds_src_n1 gds_load_n1 gds_src_n2 gds_load_n2 gds_src_n3 gds_load_n3
.endc
.end
