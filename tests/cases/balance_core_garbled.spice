* a small extracted core, typed in for the balance bench's parser
.subckt bif_pole1 n1ip n1in n1qp n1qn vbp vss
X1 n1ip vbp vss vss sky130_fd_pr__nfet_01v8 w=16 l=8
Cw0 n1ip vbp 2.0e-15
Cw1 n1qp vbp 2.5e-15
Cw2 n1in vss 10f
Cw3 n1qn vss ten
Cw4 n1ip n1in 3.0e-15
Cw5 n1qp
+ n1qn 3.0e-15
Cw6 n1ip vbp 0.5e-15
.ends bif_pole1
