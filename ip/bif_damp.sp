.subckt bif_damp inp inn outp outn vbp vnw vcmfb vdd vss

* Every W/L is a tenth of the unit cell's at the same bias, so gd follows g.
xsource_p s1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=2 ad=0.696 as=0.696 pd=5.38 ps=5.38
xsource_n s2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=2 ad=0.696 as=0.696 pd=5.38 ps=5.38

xinput_p outp inp s1 vnw sky130_fd_pr__pfet_01v8 w=0.714 l=1.85 ad=0.2071 as=0.2071 pd=2.008 ps=2.008
xinput_n outn inn s2 vnw sky130_fd_pr__pfet_01v8 w=0.714 l=1.85 ad=0.2071 as=0.2071 pd=2.008 ps=2.008

xtriode_p s1 inp s2 vnw sky130_fd_pr__pfet_01v8 w=0.42 l=8.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtriode_n s2 inn s1 vnw sky130_fd_pr__pfet_01v8 w=0.42 l=8.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xload_p outp vcmfb vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=8 ad=1.856 as=1.856 pd=13.38 ps=13.38
xload_n outn vcmfb vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=8 ad=1.856 as=1.856 pd=13.38 ps=13.38

.ends bif_damp
