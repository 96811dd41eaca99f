.subckt bif_pole2 n2ip n2in n2qp n2qn n1ip n1in n1qp n1qn n3ip n3in n3qp n3qn vbp vnw vcm vctl_i vctl_q cmfb_i cmfb_q vdd vss

* I CHANNEL MAIN CELLS
* ladder forward, +g VI1 by crossed inputs
xmain_i1 n1in n1ip n2ip n2in vbp vnw vctl_i vdd vss bif_gm
* ladder feedback, -g VI3
xmain_i3 n3ip n3in n2ip n2in vbp vnw vctl_i vdd vss bif_gm

* Q CHANNEL MAIN CELLS
xmain_q1 n1qn n1qp n2qp n2qn vbp vnw vctl_q vdd vss bif_gm
xmain_q3 n3qp n3qn n2qp n2qn vbp vnw vctl_q vdd vss bif_gm

* LOSS
* No cell is placed for the loss of node 2. The output conductance of the loads on the node gives about
* 0.2 g at tt (nodes bench), which damps the top of the response. With a crossed tenth-scale cell taking
* 0.1 g of it away, the top was flat at ss, 1.98 V, -40 C and the trim left att_3m at 8 dB there.

* COUPLING Q TO I, -8g VQ2
xcouple_i1 n2qp n2qn n2ip n2in vbp vnw vctl_i vdd vss bif_gm
xcouple_i2 n2qp n2qn n2ip n2in vbp vnw vctl_i vdd vss bif_gm
xcouple_i3 n2qp n2qn n2ip n2in vbp vnw vctl_i vdd vss bif_gm
xcouple_i4 n2qp n2qn n2ip n2in vbp vnw vctl_i vdd vss bif_gm
xcouple_i5 n2qp n2qn n2ip n2in vbp vnw vctl_i vdd vss bif_gm
xcouple_i6 n2qp n2qn n2ip n2in vbp vnw vctl_i vdd vss bif_gm
xcouple_i7 n2qp n2qn n2ip n2in vbp vnw vctl_i vdd vss bif_gm
xcouple_i8 n2qp n2qn n2ip n2in vbp vnw vctl_i vdd vss bif_gm

* COUPLING I TO Q, +8g VI2 by crossed inputs
xcouple_q1 n2in n2ip n2qp n2qn vbp vnw vctl_q vdd vss bif_gm
xcouple_q2 n2in n2ip n2qp n2qn vbp vnw vctl_q vdd vss bif_gm
xcouple_q3 n2in n2ip n2qp n2qn vbp vnw vctl_q vdd vss bif_gm
xcouple_q4 n2in n2ip n2qp n2qn vbp vnw vctl_q vdd vss bif_gm
xcouple_q5 n2in n2ip n2qp n2qn vbp vnw vctl_q vdd vss bif_gm
xcouple_q6 n2in n2ip n2qp n2qn vbp vnw vctl_q vdd vss bif_gm
xcouple_q7 n2in n2ip n2qp n2qn vbp vnw vctl_q vdd vss bif_gm
xcouple_q8 n2in n2ip n2qp n2qn vbp vnw vctl_q vdd vss bif_gm

* COMMON-MODE FEEDBACK
xcmfb_i n2ip n2in vcm cmfb_i vbp vnw vdd vss bif_cmfb
xcmfb_q n2qp n2qn vcm cmfb_q vbp vnw vdd vss bif_cmfb

* INTEGRATING CAPACITORS
* Sized from the nodes bench with every device and wire counted. C2/2 is 1.037 C1 and 1.023 C3 at tt, so
* that neither ratio passes 1 by much at low supply or with R and C low (bif_pole1, bif_pole3).
xcap_i2a n2ip n2in sky130_fd_pr__cap_mim_m3_1 w=19.82 l=19.82
xcap_i2b n2in n2ip sky130_fd_pr__cap_mim_m3_1 w=19.82 l=19.82
xcap_q2a n2qp n2qn sky130_fd_pr__cap_mim_m3_1 w=19.82 l=19.82
xcap_q2b n2qn n2qp sky130_fd_pr__cap_mim_m3_1 w=19.82 l=19.82

* COMMON-MODE BALLAST
xcm_ip n2ip vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xcm_in n2in vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xcm_qp n2qp vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xcm_qn n2qn vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* WIRE LOAD ESTIMATES
* Node 1's extracted wiring is 23.6 fF a side for each of its 16 unit columns. Node 2 spans 18 unit
* columns, so 425 fF a side, split as on node 1: 66 fF to the other side and the rest to vss.
cwire_n2ip n2ip vss 359f
cwire_n2in n2in vss 359f
cwire_n2qp n2qp vss 359f
cwire_n2qn n2qn vss 359f
cwire_n2i n2ip n2in 66f
cwire_n2q n2qp n2qn 66f

.ends bif_pole2
