* The deck that includes this file defines the models bif_gm_unit, bif_damp_unit, bif_cmfb_unit and
* bif_receiver_unit and every parameter in braces, each from a block deck.

.subckt bif_pole1_model n1ip n1in n1qp n1qn n2ip n2in n2qp n2qn

* TERMINATIONS
nterm_i n1ip n1in n1ip n1in bif_gm_unit
ntrim_i1 n1in n1ip n1ip n1in bif_damp_unit
ntrim_i2 n1in n1ip n1ip n1in bif_damp_unit
nterm_q n1qp n1qn n1qp n1qn bif_gm_unit
ntrim_q1 n1qn n1qp n1qp n1qn bif_damp_unit
ntrim_q2 n1qn n1qp n1qp n1qn bif_damp_unit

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

* COMMON-MODE FEEDBACK
ncmfb_i n1ip n1in bif_cmfb_unit
ncmfb_q n1qp n1qn bif_cmfb_unit

* INTEGRATING CAPACITORS
ccap_i1a n1ip n1in {c_mim1}
ccap_i1b n1in n1ip {c_mim1}
ccap_q1a n1qp n1qn {c_mim1}
ccap_q1b n1qn n1qp {c_mim1}

* COMMON-MODE BALLAST
cballast_ip n1ip 0 {c_ballast}
cballast_in n1in 0 {c_ballast}
cballast_qp n1qp 0 {c_ballast}
cballast_qn n1qn 0 {c_ballast}

* WIRES
* As drawn and extracted, or as estimated where the section is a schematic
cwire_n1ip n1ip 0 {c_wire_n1ip}
cwire_n1in n1in 0 {c_wire_n1in}
cwire_n1qp n1qp 0 {c_wire_n1qp}
cwire_n1qn n1qn 0 {c_wire_n1qn}
cwire_n1i n1ip n1in {c_wire_n1i}
cwire_n1q n1qp n1qn {c_wire_n1q}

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

* COMMON-MODE FEEDBACK
ncmfb_i n2ip n2in bif_cmfb_unit
ncmfb_q n2qp n2qn bif_cmfb_unit

* INTEGRATING CAPACITORS
ccap_i2a n2ip n2in {c_mim2}
ccap_i2b n2in n2ip {c_mim2}
ccap_q2a n2qp n2qn {c_mim2}
ccap_q2b n2qn n2qp {c_mim2}

* COMMON-MODE BALLAST
cballast_ip n2ip 0 {c_ballast}
cballast_in n2in 0 {c_ballast}
cballast_qp n2qp 0 {c_ballast}
cballast_qn n2qn 0 {c_ballast}

* WIRES
cwire_n2ip n2ip 0 {c_wire_n2ip}
cwire_n2in n2in 0 {c_wire_n2in}
cwire_n2qp n2qp 0 {c_wire_n2qp}
cwire_n2qn n2qn 0 {c_wire_n2qn}
cwire_n2i n2ip n2in {c_wire_n2i}
cwire_n2q n2qp n2qn {c_wire_n2q}

.ends bif_pole2_model

.subckt bif_pole3_model n3ip n3in n3qp n3qn n2ip n2in n2qp n2qn

* TERMINATIONS
nterm_i n3ip n3in n3ip n3in bif_gm_unit
ntrim_i1 n3in n3ip n3ip n3in bif_damp_unit
ntrim_i2 n3in n3ip n3ip n3in bif_damp_unit
nterm_q n3qp n3qn n3qp n3qn bif_gm_unit
ntrim_q1 n3qn n3qp n3qp n3qn bif_damp_unit
ntrim_q2 n3qn n3qp n3qp n3qn bif_damp_unit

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

* COMMON-MODE FEEDBACK
ncmfb_i n3ip n3in bif_cmfb_unit
ncmfb_q n3qp n3qn bif_cmfb_unit

* INTEGRATING CAPACITORS
* Node 3 has no ballast, since the next stage's load is on it.
ccap_i3a n3ip n3in {c_mim3}
ccap_i3b n3in n3ip {c_mim3}
ccap_q3a n3qp n3qn {c_mim3}
ccap_q3b n3qn n3qp {c_mim3}

* WIRES
cwire_n3ip n3ip 0 {c_wire_n3ip}
cwire_n3in n3in 0 {c_wire_n3in}
cwire_n3qp n3qp 0 {c_wire_n3qp}
cwire_n3qn n3qn 0 {c_wire_n3qn}
cwire_n3i n3ip n3in {c_wire_n3i}
cwire_n3q n3qp n3qn {c_wire_n3q}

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
