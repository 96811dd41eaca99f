bitimage-filter input-referred noise
.param code=7
.param drive_i=1
.param drive_q=0
.include $ROOT/ip/bif_pole2.sp
.include $ROOT/ip/bif_pole3.sp
.include $ROOT/ip/bitimage_filter.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/trim_code.sp
vsupply vdd 0 {vdd}

* ONE INPUT PAIR AT A TIME
* in_pa is the noise density of one pair's mixed-mode (differential) input current (i(iip) - i(iin))/2, half
* the difference of the currents into its p and n pins, with the I and Q pairs noisy and independent. The
* I output's noise is divided by sqrt(|Z_II|^2 + |Z_QI|^2), from the I pair alone driven and from the Q
* pair alone, each with +1 uA into p and -1 uA into n.
isig_ip 0 iip dc 0 ac {drive_i*1u} 0
isig_in 0 iin dc 0 ac {drive_i*1u} 180
isig_qp 0 iqp dc 0 ac {drive_q*1u} 0
isig_qn 0 iqn dc 0 ac {drive_q*1u} 180

.control
set wr_vecnames
set wr_singlescale
noise v(oip,oin) isig_ip lin 3 1.9meg 2.1meg
setplot noise1
wrdata noise_out.txt onoise_spectrum
setplot const
ac lin 3 1.9meg 2.1meg
let ii_re = real(v(oip) - v(oin))
let ii_im = imag(v(oip) - v(oin))
wrdata noise_gain_ii.txt ii_re ii_im
setplot const
alterparam drive_i = 0
alterparam drive_q = 1
reset
ac lin 3 1.9meg 2.1meg
let qi_re = real(v(oip) - v(oin))
let qi_im = imag(v(oip) - v(oin))
wrdata noise_gain_qi.txt qi_re qi_im
.endc
.end
