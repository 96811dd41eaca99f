bitimage-filter power-up and image rejection in transient
.param code=7
.param tone=0.5u
.param phase_i=90
.param write_edge=3.05u
.param stop=50u
.include $ROOT/ip/bif_pole2.sp
.include $ROOT/ip/bif_pole3.sp
.include $ROOT/ip/bitimage_filter.sp
.include $ROOT/benches/fixture.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY RAMP
vsupply vdd 0 pwl(0 0 5u {vdd})

* REGISTER BUS
* 1 MHz clock. Reset is held from time zero and released at 2.52 us, and code is written on the
* rising edge at write_edge, while the supply is still ramping.
.param wbit0 = {code - 2*floor(code/2)}
.param wbit1 = {floor(code/2) - 2*floor(code/4)}
.param wbit2 = {floor(code/4) - 2*floor(code/8)}
.param wbit3 = {floor(code/8)}
vclock clock 0 pulse(0 {vdd} 50n 2n 2n 498n 1u)
vreset reset_n 0 pwl(0 0 2.52u 0 2.522u {vdd})
vwrite write 0 pwl(0 0 {write_edge - 60n} 0 {write_edge - 58n} {vdd} {write_edge + 40n} {vdd} {write_edge + 42n} 0)
vdata0 data0 0 pwl(0 0 {write_edge - 70n} 0 {write_edge - 68n} {vdd*wbit0})
vdata1 data1 0 pwl(0 0 {write_edge - 70n} 0 {write_edge - 68n} {vdd*wbit1})
vdata2 data2 0 pwl(0 0 {write_edge - 70n} 0 {write_edge - 68n} {vdd*wbit2})
vdata3 data3 0 pwl(0 0 {write_edge - 70n} 0 {write_edge - 68n} {vdd*wbit3})
abus [clock reset_n write data3 data2 data1 data0] [d_clock d_reset_n d_write d_data3 d_data2 d_data1 d_data0] bus_input
* One threshold, so that no input passes through the unknown state, which Icarus would take as an edge
.model bus_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n

* TRIM REGISTER
* bif_trim runs in Icarus, compiled by make rtl. Its ports are taken in declaration order, most
* significant bit first. The delay is a flip-flop's clock to output.
* ngspice lower-cases the strings of a .model line, so the compiled module is named by a lower-case path
* relative to the run folder, where meas/bench.py places a copy of it.
aregister [d_clock d_reset_n d_write d_data3 d_data2 d_data1 d_data0] [d_trim3 d_trim2 d_trim1 d_trim0] trim_register
.model trim_register d_cosim simulation="ivlng" sim_args=["bif_trim.vvp"] delay=0.4n

* OUTPUT STAGE
* Each bit drives its DAC pin through the kit's buf_1 on the ramping supply, so a high pin follows vdd.
aoutput [d_trim3 d_trim2 d_trim1 d_trim0] [drive3 drive2 drive1 drive0] register_output
.model register_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1n t_fall=0.1n
xbuffer3 drive3 vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_1
xbuffer2 drive2 vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_1
xbuffer1 drive1 vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_1
xbuffer0 drive0 vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_1

* 2 MHZ TONE
* Cosine on I and sine on Q for the signal test; phase_i = 270 inverts I for the image test.
itone_ip 0 iip sin(0 {tone} 2meg 0 0 {phase_i})
itone_in 0 iin sin(0 {tone} 2meg 0 0 {phase_i + 180})
itone_qp 0 iqp sin(0 {tone} 2meg 0 0 0)
itone_qn 0 iqn sin(0 {tone} 2meg 0 0 180)

* Icarus cannot run a second analysis in one session, so each ngspice run makes one transient.
.options reltol=1e-4
.csparam stop={stop}
.control
set wr_vecnames
set wr_singlescale
save oip oin oqp oqn vdd trim3 trim2 trim1 trim0
tran 2n $&stop 0 2n
let out_i = v(oip) - v(oin)
let out_q = v(oqp) - v(oqn)
let supply = v(vdd)
let pin3 = v(trim3)
let pin2 = v(trim2)
let pin1 = v(trim1)
let pin0 = v(trim0)
wrdata tran.txt out_i out_q supply pin3 pin2 pin1 pin0
.endc
.end
