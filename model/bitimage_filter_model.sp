* The deck that includes this file defines the models bif_gm_unit, bif_node_unit and bif_receiver_unit
* and every parameter in braces.

.subckt bif_pole1_model n1ip n1in n1qp n1qn n2ip n2in n2qp n2qn

* TERMINATIONS
nterm_i n1ip n1in n1ip n1in bif_gm_unit
nterm_q n1qp n1qn n1qp n1qn bif_gm_unit

* MAIN CELLS
nmain_i2 n2ip n2in n1ip n1in bif_gm_unit
nmain_q2 n2qp n2qn n1qp n1qn bif_gm_unit

* COUPLING Q TO I
ncouple_i1 n1qp n1qn n1ip n1in bif_gm_unit
ncouple_i2 n1qp n1qn n1ip n1in bif_gm_unit
ncouple_i3 n1qp n1qn n1ip n1in bif_gm_unit
ncouple_i4 n1qp n1qn n1ip n1in bif_gm_unit

* COUPLING I TO Q
ncouple_q1 n1in n1ip n1qp n1qn bif_gm_unit
ncouple_q2 n1in n1ip n1qp n1qn bif_gm_unit
ncouple_q3 n1in n1ip n1qp n1qn bif_gm_unit
ncouple_q4 n1in n1ip n1qp n1qn bif_gm_unit

* INTEGRATING NODES
* The MIM capacitors, then all that the node holds beyond them and the unit cells: the tenth-scale cells,
* the CMFB amplifier, the receiver's output, the ballast and the wires.
ccap_i1a n1ip n1in {c_mim1}
ccap_i1b n1in n1ip {c_mim1}
ccap_q1a n1qp n1qn {c_mim1}
ccap_q1b n1qn n1qp {c_mim1}
nnode_i n1ip n1in bif_node_unit c={c_node_1i} gloss={g_node_1i} gcm={g_cm}
nnode_q n1qp n1qn bif_node_unit c={c_node_1q} gloss={g_node_1q} gcm={g_cm}

.ends bif_pole1_model

.subckt bif_pole2_model n2ip n2in n2qp n2qn n1ip n1in n1qp n1qn n3ip n3in n3qp n3qn

* MAIN CELLS
nmain_i1 n1in n1ip n2ip n2in bif_gm_unit
nmain_i3 n3ip n3in n2ip n2in bif_gm_unit
nmain_q1 n1qn n1qp n2qp n2qn bif_gm_unit
nmain_q3 n3qp n3qn n2qp n2qn bif_gm_unit

* COUPLING Q TO I
ncouple_i1 n2qp n2qn n2ip n2in bif_gm_unit
ncouple_i2 n2qp n2qn n2ip n2in bif_gm_unit
ncouple_i3 n2qp n2qn n2ip n2in bif_gm_unit
ncouple_i4 n2qp n2qn n2ip n2in bif_gm_unit
ncouple_i5 n2qp n2qn n2ip n2in bif_gm_unit
ncouple_i6 n2qp n2qn n2ip n2in bif_gm_unit
ncouple_i7 n2qp n2qn n2ip n2in bif_gm_unit
ncouple_i8 n2qp n2qn n2ip n2in bif_gm_unit

* COUPLING I TO Q
ncouple_q1 n2in n2ip n2qp n2qn bif_gm_unit
ncouple_q2 n2in n2ip n2qp n2qn bif_gm_unit
ncouple_q3 n2in n2ip n2qp n2qn bif_gm_unit
ncouple_q4 n2in n2ip n2qp n2qn bif_gm_unit
ncouple_q5 n2in n2ip n2qp n2qn bif_gm_unit
ncouple_q6 n2in n2ip n2qp n2qn bif_gm_unit
ncouple_q7 n2in n2ip n2qp n2qn bif_gm_unit
ncouple_q8 n2in n2ip n2qp n2qn bif_gm_unit

* INTEGRATING NODES
ccap_i2a n2ip n2in {c_mim2}
ccap_i2b n2in n2ip {c_mim2}
ccap_q2a n2qp n2qn {c_mim2}
ccap_q2b n2qn n2qp {c_mim2}
nnode_i n2ip n2in bif_node_unit c={c_node_2i} gloss={g_node_2i} gcm={g_cm}
nnode_q n2qp n2qn bif_node_unit c={c_node_2q} gloss={g_node_2q} gcm={g_cm}

.ends bif_pole2_model

.subckt bif_pole3_model n3ip n3in n3qp n3qn n2ip n2in n2qp n2qn

* TERMINATIONS
nterm_i n3ip n3in n3ip n3in bif_gm_unit
nterm_q n3qp n3qn n3qp n3qn bif_gm_unit

* MAIN CELLS
nmain_i2 n2in n2ip n3ip n3in bif_gm_unit
nmain_q2 n2qn n2qp n3qp n3qn bif_gm_unit

* COUPLING Q TO I
ncouple_i1 n3qp n3qn n3ip n3in bif_gm_unit
ncouple_i2 n3qp n3qn n3ip n3in bif_gm_unit
ncouple_i3 n3qp n3qn n3ip n3in bif_gm_unit
ncouple_i4 n3qp n3qn n3ip n3in bif_gm_unit

* COUPLING I TO Q
ncouple_q1 n3in n3ip n3qp n3qn bif_gm_unit
ncouple_q2 n3in n3ip n3qp n3qn bif_gm_unit
ncouple_q3 n3in n3ip n3qp n3qn bif_gm_unit
ncouple_q4 n3in n3ip n3qp n3qn bif_gm_unit

* INTEGRATING NODES
* Node 3's own capacitance holds the 1 pF output loads of the bench.
ccap_i3a n3ip n3in {c_mim3}
ccap_i3b n3in n3ip {c_mim3}
ccap_q3a n3qp n3qn {c_mim3}
ccap_q3b n3qn n3qp {c_mim3}
nnode_i n3ip n3in bif_node_unit c={c_node_3i} gloss={g_node_3i} gcm={g_cm}
nnode_q n3qp n3qn bif_node_unit c={c_node_3q} gloss={g_node_3q} gcm={g_cm}

.ends bif_pole3_model

.subckt bitimage_filter_model iip iin iqp iqn oip oin oqp oqn

* CURRENT RECEIVERS
nreceiver_i iip iin n1ip n1in bif_receiver_unit
nreceiver_q iqp iqn n1qp n1qn bif_receiver_unit

* POLE SECTIONS
xpole1 n1ip n1in n1qp n1qn n2ip n2in n2qp n2qn bif_pole1_model
xpole2 n2ip n2in n2qp n2qn n1ip n1in n1qp n1qn oip oin oqp oqn bif_pole2_model
xpole3 oip oin oqp oqn n2ip n2in n2qp n2qn bif_pole3_model

.ends bitimage_filter_model
