bitimage-filter blocks of the Verilog-A model
.param code=7
.param imix=20u

.include $ROOT/benches/trim_code.sp
.include $ROOT/benches/well_load.sp

* SUPPLY
vsupply vdd 0 {vdd}
vground vss 0 0

* BIAS
xbias trim3 trim2 trim1 trim0 vbp vnw vcm vgc vdd vss bif_bias

* WELL LOAD
* The filter's cells that this deck does not hold, which set vnw with their junction current as in the filter
xwell cmc vbp vnw vdd vss bif_well_load cells=39 damps=7 amplifiers=4

* LOAD REFERENCE
* As in the gm bench, a cell held at vcm by its own CMFB amplifier sets vcmfb.
ecopy cmc 0 vcm 0 1
xreference cmc cmc refp refn vbp vnw vcmfb vdd vss bif_gm
xreference_cmfb refp refn vcm vcmfb vbp vnw vdd vss bif_cmfb
cref_p refp 0 1p
cref_n refn 0 1p
cref_gates vcmfb 0 20p

* UNIT CELLS
* Four cells share one bias, so their spread is their own mismatch and not that of the bias, which
* moves every cell of the filter together and is taken out by the trim.
vdiff x 0 dc 0 ac 1
einp inp cmc x 0 0.5
einn inn cmc x 0 -0.5
xcell1 inp inn outp1 outn1 vbp vnw vcmfb vdd vss bif_gm
xcell2 inp inn outp2 outn2 vbp vnw vcmfb vdd vss bif_gm
xcell3 inp inn outp3 outn3 vbp vnw vcmfb vdd vss bif_gm
xcell4 inp inn outp4 outn4 vbp vnw vcmfb vdd vss bif_gm
vop1 outp1 cmc 0
von1 outn1 cmc 0
vop2 outp2 cmc 0
von2 outn2 cmc 0
vop3 outp3 cmc 0
von3 outn3 cmc 0
vop4 outp4 cmc 0
von4 outn4 cmc 0

* TENTH-SCALE CELL
* Driven by its own copy of the input, so that its input current is its own
einp_damp dinp cmc x 0 0.5
einn_damp dinn cmc x 0 -0.5
xdamp dinp dinn dampp dampn vbp vnw vcmfb vdd vss bif_damp
vdp dampp cmc dc 0 ac 0
vdn dampn cmc dc 0 ac 0

* CMFB AMPLIFIER
* The differential load of its sense inputs on a node. Its output is held at the level of the reference's,
* which a differential signal does not move in the filter.
esense_p sensep cmc x 0 0.5
esense_n sensen cmc x 0 -0.5
ectl ctl 0 vcmfb 0 1
xcmfb sensep sensen vcm ctl vbp vnw vdd vss bif_cmfb

* RECEIVER
* The mixer's DC current and a signal current into each pin, with no source network, so that the pin
* voltage gives the receiver's own input admittance. Its outputs are held at vcm.
ipin_p 0 iip dc {imix} ac 1u
ipin_n 0 iin dc {imix} ac 1u 180
xreceiver iip iin routp routn vgc vcmfb vdd vss bif_receiver
vrp routp cmc dc 0 ac 0
vrn routn cmc dc 0 ac 0

* MIM CAPACITORS
* One half of C1, C2 and C3 as the pole sections size them, three more of C1 for its spread, and one
* ballast capacitor of nodes 1 and 2.
vmim1 m1 0 dc 0 ac 1
vmim2 m2 0 dc 0 ac 1
vmim3 m3 0 dc 0 ac 1
vmim4 m4 0 dc 0 ac 1
vmim5 m5 0 dc 0 ac 1
vmim6 m6 0 dc 0 ac 1
vmim7 m7 0 dc 0 ac 1
xmim1 m1 0 sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97
xmim2 m2 0 sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97
xmim3 m3 0 sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97
xmim4 m4 0 sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97
xmim5 m5 0 sky130_fd_pr__cap_mim_m3_1 w=19.82 l=19.82
xmim6 m6 0 sky130_fd_pr__cap_mim_m3_1 w=8.75 l=8.75
xmim7 m7 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

.control
set units=radians
op
ac lin 3 1.5meg 2.5meg
let omega = 2*pi*2e6

* CELLS
let k = 1
while k < 5
  set tag = "$&k"
  let value = -real(i(vop{$tag})[1] - i(von{$tag})[1])/2*1e6
  echo "cell{$tag}_g_us = $&value"
  let k = k + 1
end

* TENTH-SCALE CELL
let gdamp = -(i(vdp) - i(vdn))/2
let value = real(gdamp[1])*1e6
echo "damp_g_us = $&value"
let phase = 180/pi*atan(imag(gdamp)/real(gdamp))
let value = phase[0]
echo "damp_phase_1m5_deg = $&value"
let value = phase[1]
echo "damp_phase_2m_deg = $&value"
let value = phase[2]
echo "damp_phase_2m5_deg = $&value"
let yin = -(i(einp_damp) - i(einn_damp))/2
let value = imag(yin[1])/omega*1e15
echo "damp_cin_ff = $&value"

* CMFB AMPLIFIER
let ysense = -(i(esense_p) - i(esense_n))/2
let value = real(ysense[1])*1e9
echo "cmfb_gin_ns = $&value"
let value = imag(ysense[1])/omega*1e15
echo "cmfb_cin_ff = $&value"

* RECEIVER
* Mixed-mode pin voltage and output current per 1 uA of mixed-mode input current
let vpin = (v(iip)[1] - v(iin)[1])/2
let admittance = 1e-6/vpin
let iout = (i(vrp)[1] - i(vrn)[1])/2
let gain = iout/(real(admittance)*vpin)
let value = real(admittance)*1e6
echo "receiver_gin_us = $&value"
let value = imag(admittance)/omega*1e15
echo "receiver_cin_ff = $&value"
let value = real(gain)
echo "receiver_alpha = $&value"
let value = 180/pi*atan(imag(gain)/real(gain))
echo "receiver_alpha_phase_deg = $&value"
let value = abs(iout)/1e-6
echo "receiver_current_gain = $&value"

* MIM CAPACITORS
let k = 1
while k < 8
  set tag = "$&k"
  let value = -imag(i(vmim{$tag})[1])/omega*1e15
  echo "mim{$tag}_ff = $&value"
  let k = k + 1
end

* OUTPUT ADMITTANCES
* The outputs of the tenth-scale cell and the receiver driven differentially, with no input signal
alter vdiff acmag = 0
alter ipin_p acmag = 0
alter ipin_n acmag = 0
alter vdp acmag = 0.5
alter vdn acmag = 0.5
alter vdn acphase = 180
alter vrp acmag = 0.5
alter vrn acmag = 0.5
alter vrn acphase = 180
ac lin 1 2meg 2meg
let omega = 2*pi*2e6
let yout = -(i(vdp) - i(vdn))/2
let value = real(yout)*1e9
echo "damp_gout_ns = $&value"
let value = imag(yout)/omega*1e15
echo "damp_cout_ff = $&value"
let yout = -(i(vrp) - i(vrn))/2
let value = real(yout)*1e9
echo "receiver_gout_ns = $&value"
let value = imag(yout)/omega*1e15
echo "receiver_cout_ff = $&value"
.endc
.end
