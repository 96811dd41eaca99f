bitimage-filter unit cell characterisation
.param code=7
.param tone=0.1

.include $ROOT/benches/trim_code.sp
.include $ROOT/benches/well_load.sp

* SUPPLY
vsupply vdd 0 {vdd}
vground vss 0 0
vcell vdd vddc 0

* BIAS
xbias trim3 trim2 trim1 trim0 vbp vnw vcm vgc vdd vss bif_bias

* LOAD REFERENCE
* A second cell with its own CMFB amplifier sets vcmfb where its loads carry IB with their drains at vcm,
* as on a node of the filter. The capacitors stand for the node's ballast and the load gates of its cells.
ecopy cmc 0 vcm 0 1
xreference cmc cmc refp refn vbp vnw vcmfb vdd vss bif_gm
xreference_cmfb refp refn vcm vcmfb vbp vnw vdd vss bif_cmfb
cref_p refp 0 1p
cref_n refn 0 1p
cref_gates vcmfb 0 20p

* WELL LOAD
* The filter's other cells, which set vnw with their junction current as in the filter
xwell cmc vbp vnw vdd vss bif_well_load cells=42 damps=8 amplifiers=5

* CELL UNDER TEST
xdut inp inn outp outn vbp vnw vcmfb vddc vss bif_gm

* INPUT DRIVE
* Held about a copy of vcm, so that no bench current reaches the bias's own vcm node. vshift_in and
* vshift_out move the common modes for the margin table.
vshift_in cmi cmc 0
vdiff x xa dc 0 ac 1
vtone1 xa xb dc 0 sin(0 {tone} 1.95meg)
vtone2 xb 0 dc 0 sin(0 {tone} 2.05meg)
einp inp cmi x 0 0.5
einn inn cmi x 0 -0.5

* OUTPUTS HELD AT THE NODE COMMON MODE
vshift_out cmo cmc 0
vop outp cmo dc 0 ac 0
von outn cmo dc 0 ac 0

.control
set units=radians

* OPERATING POINT
op
let ibua = @m.xdut.xsource_p.msky130_fd_pr__pfet_01v8[id]*1e6
echo "ib_ua = $&ibua"
set ibset = $&ibua
let iddua = i(vcell)*1e6
echo "idd_ua = $&iddua"
let offna = (i(vop)-i(von))*1e9
echo "ioff_na = $&offna"
let vcmv = v(vcm)
echo "vcm_v = $&vcmv"
let fb = (v(xdut.s1)+v(xdut.s2))/2 - v(vnw)
echo "well_forward_v = $&fb"
let refoff = ((v(refp)+v(refn))/2 - v(vcm))*1000
echo "reference_offset_mv = $&refoff"

* TRANSCONDUCTANCE AND PHASE
* g is the mixed-mode figure, half of i(outp) - i(outn) per volt of differential input.
ac lin 1 1k 1k
let gg = -(i(vop)-i(von))/2
let gus = real(gg)*1e6
echo "g_us = $&gus"
let ibg = $ibset/gus
echo "ib_over_g_v = $&ibg"
ac lin 3 1.5meg 2.5meg
let gg = -(i(vop)-i(von))/2
let phd = 180/pi*atan(imag(gg)/real(gg))
let ph1 = phd[0]
let ph2 = phd[1]
let ph3 = phd[2]
echo "phase_1m5_deg = $&ph1"
echo "phase_2m_deg = $&ph2"
echo "phase_2m5_deg = $&ph3"
let yin = -(i(einp) - i(einn))/2
let cinput = imag(yin[1])/(2*pi*2e6)*1e15
echo "cin_ff = $&cinput"

* OUTPUT CONDUCTANCE
alter vdiff acmag = 0
alter vop acmag = 0.5
alter von acmag = 0.5
alter von acphase = 180
ac lin 1 1k 1k
let gout = -real(i(vop)-i(von))/2*1e9
echo "gout_ns = $&gout"
ac lin 1 2meg 2meg
let yout = -(i(vop)-i(von))/2
let gout = real(yout)*1e9
echo "gout_2m_ns = $&gout"
let cout = imag(yout)/(2*pi*2e6)*1e15
echo "cout_ff = $&cout"
alter vop acmag = 0
alter von acmag = 0
alter vdiff acmag = 1

* DC TRANSFER
dc vdiff -0.3 0.3 0.005
let idiff = (i(vop)-i(von))/2
let gx = -deriv(idiff)
let gmid = gx[60]
let gband = gx[20,100]
let flat = (vecmax(gband)-vecmin(gband))/gmid*100
echo "g_flat_pct = $&flat"
let ipk = vecmax(abs(idiff))*1e6
echo "ipeak_ua = $&ipk"

* TWO-TONE INTERMODULATION
* One 20 us window holds whole cycles of both tones and of both third-order products.
tran 2n 22u 2u 2n
linearize
let y = i(vop)-i(von)
let ys = y[0,9999]
let ts = time[0,9999]
let a1 = 2*abs(mean(ys*cos(2*pi*1.95e6*ts)) + j(1)*mean(ys*sin(2*pi*1.95e6*ts)))
let a2 = 2*abs(mean(ys*cos(2*pi*2.05e6*ts)) + j(1)*mean(ys*sin(2*pi*2.05e6*ts)))
let b1 = 2*abs(mean(ys*cos(2*pi*1.85e6*ts)) + j(1)*mean(ys*sin(2*pi*1.85e6*ts)))
let b2 = 2*abs(mean(ys*cos(2*pi*2.15e6*ts)) + j(1)*mean(ys*sin(2*pi*2.15e6*ts)))
let bmax = (b1+b2+abs(b1-b2))/2
let im3 = 20*log10(bmax/((a1+a2)/2))
echo "im3_dbc = $&im3"

* VDS - VDSAT MARGINS AND OUTPUT CONDUCTANCE
* Inputs and outputs move together to the node's swing limits; the well stays where the bias holds it.
set msrc = 10
set minp = 10
set mload = 10
set mtri = 10
set gsrc = 0
set gload = 0
foreach din 0.1 -0.1
  foreach dout 0.1 -0.1
    alter vshift_in dc = $din
    alter vshift_out dc = $dout
    op
    let sp = abs(@m.xdut.xsource_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xsource_p.msky130_fd_pr__pfet_01v8[vdsat])
    let sn = abs(@m.xdut.xsource_n.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xsource_n.msky130_fd_pr__pfet_01v8[vdsat])
    let ip = abs(@m.xdut.xinput_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xinput_p.msky130_fd_pr__pfet_01v8[vdsat])
    let in = abs(@m.xdut.xinput_n.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xinput_n.msky130_fd_pr__pfet_01v8[vdsat])
    let lp = abs(@m.xdut.xload_p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xload_p.msky130_fd_pr__nfet_01v8[vdsat])
    let ln = abs(@m.xdut.xload_n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xload_n.msky130_fd_pr__nfet_01v8[vdsat])
    let tp = abs(@m.xdut.xtriode_p.msky130_fd_pr__pfet_01v8[vgs]) - abs(@m.xdut.xtriode_p.msky130_fd_pr__pfet_01v8[vth])
    let tn = abs(@m.xdut.xtriode_n.msky130_fd_pr__pfet_01v8[vgs]) - abs(@m.xdut.xtriode_n.msky130_fd_pr__pfet_01v8[vth])
    echo "margin table (V): in $din out $dout source $&sp $&sn input $&ip $&in load $&lp $&ln triode overdrive $&tp $&tn"
    let m = $msrc
    let m = (m + sp - abs(m - sp))/2
    let m = (m + sn - abs(m - sn))/2
    set msrc = $&m
    let m = $minp
    let m = (m + ip - abs(m - ip))/2
    let m = (m + in - abs(m - in))/2
    set minp = $&m
    let m = $mload
    let m = (m + lp - abs(m - lp))/2
    let m = (m + ln - abs(m - ln))/2
    set mload = $&m
    let m = $mtri
    let m = (m + tp - abs(m - tp))/2
    let m = (m + tn - abs(m - tn))/2
    set mtri = $&m
    let gsp = @m.xdut.xsource_p.msky130_fd_pr__pfet_01v8[gds]*1e6
    let gsn = @m.xdut.xsource_n.msky130_fd_pr__pfet_01v8[gds]*1e6
    let glp = @m.xdut.xload_p.msky130_fd_pr__nfet_01v8[gds]*1e6
    let gln = @m.xdut.xload_n.msky130_fd_pr__nfet_01v8[gds]*1e6
    echo "gds table (uS): in $din out $dout source $&gsp $&gsn load $&glp $&gln"
    let m = $gsrc
    let m = (m + gsp + abs(m - gsp))/2
    let m = (m + gsn + abs(m - gsn))/2
    set gsrc = $&m
    let m = $gload
    let m = (m + glp + abs(m - glp))/2
    let m = (m + gln + abs(m - gln))/2
    set gload = $&m
  end
end
let m = $msrc*1000
echo "vds_margin_mv_source = $&m"
let m = $minp*1000
echo "vds_margin_mv_input = $&m"
let m = $mload*1000
echo "vds_margin_mv_load = $&m"
let m = $mtri*1000
echo "triode_overdrive_mv = $&m"
let m = $gsrc
echo "gds_max_us_source = $&m"
let m = $gload
echo "gds_max_us_load = $&m"
.endc
.end
