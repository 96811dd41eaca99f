.subckt bif_receiver inp inn outp outn vgc vctl vdd vss

* COMMON-GATE INPUT
* Wide and short so that VSG stays near |Vtp| at 20 uA and the pin sits below 1.42 V at slow.
* Each device has its own n-well on its source, which removes the body effect.
xcascode_p outp vgc inp inp sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcascode_n outn vgc inn inn sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* FOLDED SOURCES
* 6.75 copies of the cell's load, all on the node 1 CMFB line, sink the mixer's 20 uA at tt. The
* common-gate device keeps the whole mixer current: sunk at the pin instead, the rest of it would leave
* its input resistance swinging with the signal, and the common-mode current that this rectifies costs
* 6 dB of IM3 at slow. A fixed sink does not follow the trim code, so it left node 1's loads 26% hot at slow.
xfold_p1 outp vctl vss vss sky130_fd_pr__nfet_01v8 w=64 l=8 nf=4 ad=18.56 as=18.56 pd=128.6 ps=128.6
xfold_p2 outp vctl vss vss sky130_fd_pr__nfet_01v8 w=64 l=8 nf=4 ad=18.56 as=18.56 pd=128.6 ps=128.6
xfold_p3 outp vctl vss vss sky130_fd_pr__nfet_01v8 w=64 l=8 nf=4 ad=18.56 as=18.56 pd=128.6 ps=128.6
xfold_p4 outp vctl vss vss sky130_fd_pr__nfet_01v8 w=64 l=8 nf=4 ad=18.56 as=18.56 pd=128.6 ps=128.6
xfold_p5 outp vctl vss vss sky130_fd_pr__nfet_01v8 w=64 l=8 nf=4 ad=18.56 as=18.56 pd=128.6 ps=128.6
xfold_p6 outp vctl vss vss sky130_fd_pr__nfet_01v8 w=64 l=8 nf=4 ad=18.56 as=18.56 pd=128.6 ps=128.6
xfold_p7 outp vctl vss vss sky130_fd_pr__nfet_01v8 w=48 l=8 nf=3 ad=13.92 as=13.92 pd=96.58 ps=96.58

xfold_n1 outn vctl vss vss sky130_fd_pr__nfet_01v8 w=64 l=8 nf=4 ad=18.56 as=18.56 pd=128.6 ps=128.6
xfold_n2 outn vctl vss vss sky130_fd_pr__nfet_01v8 w=64 l=8 nf=4 ad=18.56 as=18.56 pd=128.6 ps=128.6
xfold_n3 outn vctl vss vss sky130_fd_pr__nfet_01v8 w=64 l=8 nf=4 ad=18.56 as=18.56 pd=128.6 ps=128.6
xfold_n4 outn vctl vss vss sky130_fd_pr__nfet_01v8 w=64 l=8 nf=4 ad=18.56 as=18.56 pd=128.6 ps=128.6
xfold_n5 outn vctl vss vss sky130_fd_pr__nfet_01v8 w=64 l=8 nf=4 ad=18.56 as=18.56 pd=128.6 ps=128.6
xfold_n6 outn vctl vss vss sky130_fd_pr__nfet_01v8 w=64 l=8 nf=4 ad=18.56 as=18.56 pd=128.6 ps=128.6
xfold_n7 outn vctl vss vss sky130_fd_pr__nfet_01v8 w=48 l=8 nf=3 ad=13.92 as=13.92 pd=96.58 ps=96.58

.ends bif_receiver
