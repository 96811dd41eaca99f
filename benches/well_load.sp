* The cells of the filter that a block deck does not hold, at rest, for the current that their forward-biased
* source junctions return through vnw. Each device stands for all like devices of the cells counted: widths,
* fingers and junctions scale with the count, so the finger width and the current density stay those of
* ip/. At rest the two sides of a cell sit alike and share one source node.
.subckt bif_well_load cmc vbp vnw vdd vss cells=1 damps=1 amplifiers=1

* UNIT CELLS
xcell_source cell_s vbp vdd vdd sky130_fd_pr__pfet_01v8 w={48*cells} l=2 nf={8*cells} ad={13.92*cells} as={13.92*cells} pd={97.16*cells} ps={97.16*cells}
xcell_input cmc cmc cell_s vnw sky130_fd_pr__pfet_01v8 w={14.28*cells} l=1.85 nf={2*cells} ad={4.142*cells} as={4.142*cells} pd={29.72*cells} ps={29.72*cells}
xcell_triode cell_s cmc cell_s vnw sky130_fd_pr__pfet_01v8 w={3.86*cells} l=4 nf={2*cells} ad={1.1194*cells} as={1.1194*cells} pd={8.88*cells} ps={8.88*cells}

* TENTH-SCALE CELLS
xdamp_source damp_s vbp vdd vdd sky130_fd_pr__pfet_01v8 w={4.8*damps} l=2 nf={2*damps} ad={1.392*damps} as={1.392*damps} pd={10.76*damps} ps={10.76*damps}
xdamp_input cmc cmc damp_s vnw sky130_fd_pr__pfet_01v8 w={1.428*damps} l=1.85 nf={2*damps} ad={0.4142*damps} as={0.4142*damps} pd={4.016*damps} ps={4.016*damps}
xdamp_triode damp_s cmc damp_s vnw sky130_fd_pr__pfet_01v8 w={0.84*damps} l=8.7 nf={2*damps} ad={0.2436*damps} as={0.2436*damps} pd={2.84*damps} ps={2.84*damps}

* CMFB AMPLIFIERS
* The four sense devices of an amplifier sit alike at rest, with their drains on one diode.
xcmfb_tail cmfb_s vbp vdd vdd sky130_fd_pr__pfet_01v8 w={33.6*amplifiers} l=11.2 nf={8*amplifiers} ad={9.744*amplifiers} as={9.744*amplifiers} pd={69.52*amplifiers} ps={69.52*amplifiers}
xcmfb_sense cmfb_d cmc cmfb_s vnw sky130_fd_pr__pfet_01v8 w={16.8*amplifiers} l=3.7 nf={4*amplifiers} ad={4.872*amplifiers} as={4.872*amplifiers} pd={36.72*amplifiers} ps={36.72*amplifiers}
xcmfb_degen cmfb_s cmc cmfb_s vnw sky130_fd_pr__pfet_01v8 w={3.36*amplifiers} l=20 nf={8*amplifiers} ad={0.976*amplifiers} as={0.976*amplifiers} pd={11.36*amplifiers} ps={11.36*amplifiers}
xcmfb_mirror cmfb_d cmfb_d vss vss sky130_fd_pr__nfet_01v8 w={8*amplifiers} l=16 nf={2*amplifiers} ad={2.32*amplifiers} as={2.32*amplifiers} pd={17.16*amplifiers} ps={17.16*amplifiers}

.ends bif_well_load
