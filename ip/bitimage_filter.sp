.subckt bitimage_filter iip iin iqp iqn oip oin oqp oqn trim3 trim2 trim1 trim0 vdd vss

* BIAS
xbias trim3 trim2 trim1 trim0 vbp vnw vcm vgc vdd vss bif_bias

* CURRENT RECEIVERS
xreceiver_i iip iin n1ip n1in vgc vctl1_i vdd vss bif_receiver
xreceiver_q iqp iqn n1qp n1qn vgc vctl1_q vdd vss bif_receiver

* POLE SECTIONS
* Each CMFB amplifier output is tied to its load line here, the point where the loop test breaks it.
xpole1 n1ip n1in n1qp n1qn n2ip n2in n2qp n2qn vbp vnw vcm vctl1_i vctl1_q vctl1_i vctl1_q vdd vss bif_pole1
xpole2 n2ip n2in n2qp n2qn n1ip n1in n1qp n1qn oip oin oqp oqn vbp vnw vcm vctl2_i vctl2_q vctl2_i vctl2_q vdd vss bif_pole2
xpole3 oip oin oqp oqn n2ip n2in n2qp n2qn vbp vnw vcm vctl3_i vctl3_q vctl3_i vctl3_q vdd vss bif_pole3

* WIRE LOAD ESTIMATES
cwire_vbp vbp vdd 100f
cwire_vnw vnw vss 100f
cwire_vcm vcm vss 50f
cwire_vgc vgc vss 50f

.ends bitimage_filter
