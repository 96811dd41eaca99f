.subckt bif_receiver inp inn outp outn vgc vctl vdd vss

* COMMON-GATE INPUT
* Wide and short so that VSG stays near |Vtp| at 20 uA and the pin sits below 1.42 V at slow.
* Each device has its own n-well on its source, which removes the body effect.
xcascode_p outp vgc inp inp sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcascode_n outn vgc inn inn sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* FOLDED SOURCES
* The cell's load W/L of 8, 6.75 times its width, all on the node 1 CMFB line, sink the mixer's 20 uA at
* tt. The common-gate device keeps the whole mixer current: sunk at the pin instead, the rest of it would
* leave its input resistance swinging with the signal, and the common-mode current that this rectifies costs
* 6 dB of IM3 at slow. A fixed sink does not follow the trim code, so it left node 1's loads 26% hot at slow.
* L is 6 um, not the load's 8 um. The drain charge of these devices grows as vcm falls with the supply,
* and node 1 carries 2.6 times as many loads per picofarad as node 2, so at 8 um C1 grew 5% against C2/2
* at 1.62 V and tilted the passband. At 6 um that charge is 0.56 times as large, and gds is within 3% of
* the 8 um device's.
xfold_p1 outp vctl vss vss sky130_fd_pr__nfet_01v8 w=48 l=6 nf=3 ad=13.92 as=13.92 pd=96.58 ps=96.58
xfold_p2 outp vctl vss vss sky130_fd_pr__nfet_01v8 w=48 l=6 nf=3 ad=13.92 as=13.92 pd=96.58 ps=96.58
xfold_p3 outp vctl vss vss sky130_fd_pr__nfet_01v8 w=48 l=6 nf=3 ad=13.92 as=13.92 pd=96.58 ps=96.58
xfold_p4 outp vctl vss vss sky130_fd_pr__nfet_01v8 w=48 l=6 nf=3 ad=13.92 as=13.92 pd=96.58 ps=96.58
xfold_p5 outp vctl vss vss sky130_fd_pr__nfet_01v8 w=48 l=6 nf=3 ad=13.92 as=13.92 pd=96.58 ps=96.58
xfold_p6 outp vctl vss vss sky130_fd_pr__nfet_01v8 w=48 l=6 nf=3 ad=13.92 as=13.92 pd=96.58 ps=96.58
xfold_p7 outp vctl vss vss sky130_fd_pr__nfet_01v8 w=36 l=6 nf=3 ad=10.44 as=10.44 pd=72.58 ps=72.58

xfold_n1 outn vctl vss vss sky130_fd_pr__nfet_01v8 w=48 l=6 nf=3 ad=13.92 as=13.92 pd=96.58 ps=96.58
xfold_n2 outn vctl vss vss sky130_fd_pr__nfet_01v8 w=48 l=6 nf=3 ad=13.92 as=13.92 pd=96.58 ps=96.58
xfold_n3 outn vctl vss vss sky130_fd_pr__nfet_01v8 w=48 l=6 nf=3 ad=13.92 as=13.92 pd=96.58 ps=96.58
xfold_n4 outn vctl vss vss sky130_fd_pr__nfet_01v8 w=48 l=6 nf=3 ad=13.92 as=13.92 pd=96.58 ps=96.58
xfold_n5 outn vctl vss vss sky130_fd_pr__nfet_01v8 w=48 l=6 nf=3 ad=13.92 as=13.92 pd=96.58 ps=96.58
xfold_n6 outn vctl vss vss sky130_fd_pr__nfet_01v8 w=48 l=6 nf=3 ad=13.92 as=13.92 pd=96.58 ps=96.58
xfold_n7 outn vctl vss vss sky130_fd_pr__nfet_01v8 w=36 l=6 nf=3 ad=10.44 as=10.44 pd=72.58 ps=72.58

.ends bif_receiver
