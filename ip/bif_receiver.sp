.subckt bif_receiver inp inn outp outn vgc vbn vctl vdd vss

* COMMON-GATE INPUT
* Wide and short so that VSG stays near |Vtp| at 20 uA and the pin sits below 1.42 V at slow.
* Each device has its own n-well on its source, which removes the body effect.
xcascode_p outp vgc inp inp sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcascode_n outn vgc inn inn sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* FOLDED SOURCES
* 3.67 copies of the cell's load on the code-independent vbn sink the mixer's 20 uA less one cell
* current at tt. The last copy is on the node 1 CMFB line, so the loop's range is not spent on a
* current that does not follow the trim code, and node 1's loads sit where those of the other nodes do.
xfold_p1 outp vbn vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 nf=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xfold_p2 outp vbn vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 nf=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xfold_p3 outp vbn vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 nf=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xfold_p4 outp vbn vss vss sky130_fd_pr__nfet_01v8 w=21.4 l=8 nf=2 ad=6.206 as=6.206 pd=43.38 ps=43.38
xfold_p5 outp vctl vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 nf=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xfold_n1 outn vbn vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 nf=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xfold_n2 outn vbn vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 nf=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xfold_n3 outn vbn vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 nf=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xfold_n4 outn vbn vss vss sky130_fd_pr__nfet_01v8 w=21.4 l=8 nf=2 ad=6.206 as=6.206 pd=43.38 ps=43.38
xfold_n5 outn vctl vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 nf=2 ad=9.28 as=9.28 pd=64.58 ps=64.58

.ends bif_receiver
