.subckt bif_pole3 n3ip n3in n3qp n3qn n2ip n2in n2qp n2qn vbp vnw vcm vctl_i vctl_q cmfb_i cmfb_q vdd vss

* TERMINATIONS
* A unit cell less two tenth-scale cells with crossed inputs. The output conductance of the loads on
* the node takes the place of the conductance removed (nodes bench: 0.87 g in all at tt).
xterm_i n3ip n3in n3ip n3in vbp vnw vctl_i vdd vss bif_gm
xtrim_i1 n3in n3ip n3ip n3in vbp vnw vctl_i vdd vss bif_damp
xtrim_i2 n3in n3ip n3ip n3in vbp vnw vctl_i vdd vss bif_damp
xterm_q n3qp n3qn n3qp n3qn vbp vnw vctl_q vdd vss bif_gm
xtrim_q1 n3qn n3qp n3qp n3qn vbp vnw vctl_q vdd vss bif_damp
xtrim_q2 n3qn n3qp n3qp n3qn vbp vnw vctl_q vdd vss bif_damp

* I CHANNEL MAIN CELLS
* ladder forward, +g VI2 by crossed inputs
xmain_i2 n2in n2ip n3ip n3in vbp vnw vctl_i vdd vss bif_gm

* Q CHANNEL MAIN CELLS
xmain_q2 n2qn n2qp n3qp n3qn vbp vnw vctl_q vdd vss bif_gm

* COUPLING Q TO I, -4g VQ3
xcouple_i1 n3qp n3qn n3ip n3in vbp vnw vctl_i vdd vss bif_gm
xcouple_i2 n3qp n3qn n3ip n3in vbp vnw vctl_i vdd vss bif_gm
xcouple_i3 n3qp n3qn n3ip n3in vbp vnw vctl_i vdd vss bif_gm
xcouple_i4 n3qp n3qn n3ip n3in vbp vnw vctl_i vdd vss bif_gm

* COUPLING I TO Q, +4g VI3 by crossed inputs
xcouple_q1 n3in n3ip n3qp n3qn vbp vnw vctl_q vdd vss bif_gm
xcouple_q2 n3in n3ip n3qp n3qn vbp vnw vctl_q vdd vss bif_gm
xcouple_q3 n3in n3ip n3qp n3qn vbp vnw vctl_q vdd vss bif_gm
xcouple_q4 n3in n3ip n3qp n3qn vbp vnw vctl_q vdd vss bif_gm

* COMMON-MODE FEEDBACK
xcmfb_i n3ip n3in vcm cmfb_i vbp vnw vdd vss bif_cmfb
xcmfb_q n3qp n3qn vcm cmfb_q vbp vnw vdd vss bif_cmfb

* INTEGRATING CAPACITORS
* Sized from the nodes bench with every device and wire counted. The 1 pF output loads to ground count
* as 0.5 pF of C3, so no ballast is placed here. They do not follow the MIM corner, so C3 grows against
* C2/2 with R and C low, and C3 is 0.978 of C2/2 at tt.
xcap_i3a n3ip n3in sky130_fd_pr__cap_mim_m3_1 w=8.75 l=8.75
xcap_i3b n3in n3ip sky130_fd_pr__cap_mim_m3_1 w=8.75 l=8.75
xcap_q3a n3qp n3qn sky130_fd_pr__cap_mim_m3_1 w=8.75 l=8.75
xcap_q3b n3qn n3qp sky130_fd_pr__cap_mim_m3_1 w=8.75 l=8.75

* WIRE LOAD ESTIMATES
* Node 3 spans the same 16 unit columns as node 1, so it carries node 1's extracted wiring: 378 fF a
* side, of which 58 fF is to the other side of the node and the rest to vss and quiet lines.
cwire_n3ip n3ip vss 320f
cwire_n3in n3in vss 320f
cwire_n3qp n3qp vss 320f
cwire_n3qn n3qn vss 320f
cwire_n3i n3ip n3in 58f
cwire_n3q n3qp n3qn 58f

.ends bif_pole3
