.subckt bif_damp inp inn outp outn vbp vnw vcmfb vdd vss

* Every W/L is a tenth of the unit cell's at the same bias, so gd follows g.
xsource_p s1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98
xsource_n s2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98

xinput_p outp inp s1 vnw sky130_fd_pr__pfet_01v8 w=0.42 l=1.85 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinput_n outn inn s2 vnw sky130_fd_pr__pfet_01v8 w=0.42 l=1.85 ad=0.122 as=0.122 pd=1.42 ps=1.42

xtriode_p s1 inp s2 vnw sky130_fd_pr__pfet_01v8 w=0.42 l=16.8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtriode_n s2 inn s1 vnw sky130_fd_pr__pfet_01v8 w=0.42 l=16.8 ad=0.122 as=0.122 pd=1.42 ps=1.42

xload_p outp vcmfb vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=8 ad=0.928 as=0.928 pd=6.98 ps=6.98
xload_n outn vcmfb vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=8 ad=0.928 as=0.928 pd=6.98 ps=6.98

.ends bif_damp
