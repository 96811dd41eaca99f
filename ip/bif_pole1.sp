.subckt bif_pole1 n1ip n1in n1qp n1qn n2ip n2in n2qp n2qn vbp vnw vcm vctl_i vctl_q cmfb_i cmfb_q vdd vss

* TERMINATIONS
* A unit cell less two tenth-scale cells with crossed inputs. The output conductance of the loads on
* the node (about 0.25 g at typical and 0.45 g at slow) takes the place of the conductance removed.
xterm_i n1ip n1in n1ip n1in vbp vnw vctl_i vdd vss bif_gm
xtrim_i1 n1in n1ip n1ip n1in vbp vnw vctl_i vdd vss bif_damp
xtrim_i2 n1in n1ip n1ip n1in vbp vnw vctl_i vdd vss bif_damp
xterm_q n1qp n1qn n1qp n1qn vbp vnw vctl_q vdd vss bif_gm
xtrim_q1 n1qn n1qp n1qp n1qn vbp vnw vctl_q vdd vss bif_damp
xtrim_q2 n1qn n1qp n1qp n1qn vbp vnw vctl_q vdd vss bif_damp

* I CHANNEL MAIN CELLS
* ladder feedback, -g VI2
xmain_i2 n2ip n2in n1ip n1in vbp vnw vctl_i vdd vss bif_gm

* Q CHANNEL MAIN CELLS
xmain_q2 n2qp n2qn n1qp n1qn vbp vnw vctl_q vdd vss bif_gm

* COUPLING Q TO I, -4g VQ1
xcouple_i1 n1qp n1qn n1ip n1in vbp vnw vctl_i vdd vss bif_gm
xcouple_i2 n1qp n1qn n1ip n1in vbp vnw vctl_i vdd vss bif_gm
xcouple_i3 n1qp n1qn n1ip n1in vbp vnw vctl_i vdd vss bif_gm
xcouple_i4 n1qp n1qn n1ip n1in vbp vnw vctl_i vdd vss bif_gm

* COUPLING I TO Q, +4g VI1 by crossed inputs
xcouple_q1 n1in n1ip n1qp n1qn vbp vnw vctl_q vdd vss bif_gm
xcouple_q2 n1in n1ip n1qp n1qn vbp vnw vctl_q vdd vss bif_gm
xcouple_q3 n1in n1ip n1qp n1qn vbp vnw vctl_q vdd vss bif_gm
xcouple_q4 n1in n1ip n1qp n1qn vbp vnw vctl_q vdd vss bif_gm

* COMMON-MODE FEEDBACK
xcmfb_i n1ip n1in vcm cmfb_i vbp vnw vdd vss bif_cmfb
xcmfb_q n1qp n1qn vcm cmfb_q vbp vnw vdd vss bif_cmfb

* INTEGRATING CAPACITORS
* Sized from the nodes bench with the extracted core, with every device and wire counted. The drawn node 1
* lines, the receivers and the loads hold most of C1. Their drain charge makes C1 grow against C2/2 as the
* supply falls (0.951 of C2/2 at 1.98 V, 0.998 at 1.62 V at tt), and so does the fixed share of C1 with R
* and C low. C1 is therefore 0.964 of C2/2 at tt. At C2/2 the peak fell below the band middle at 1.62 V
* with R and C low, and att_3m missed there.
* C1 is split in two halves of opposite orientation so that each side sees one top and one bottom plate.
xcap_i1a n1ip n1in sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97
xcap_i1b n1in n1ip sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97
xcap_q1a n1qp n1qn sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97
xcap_q1b n1qn n1qp sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97

* COMMON-MODE BALLAST
* 1 pF to vss on each side matches the output load of node 3, so every CMFB loop sees the same load.
xcm_ip n1ip vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xcm_in n1in vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xcm_qp n1qp vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xcm_qn n1qn vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

.ends bif_pole1
