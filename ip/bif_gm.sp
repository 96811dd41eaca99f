.subckt bif_gm inp inn outp outn vbp vnw vcmfb vdd vss

* CURRENT SOURCES
* Moderate inversion, so that VSD - VDSAT stays positive at slow with the node 0.1 V above vcm.
* Two fingers, as drawn. The kit bins a 6 um finger apart from a 12 um device, 8% apart in current.
xsource_p s1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsource_n s2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* INPUT PAIR
* The gate area of W 4.2 L 1.85 balances the lead of the source-node capacitance at 2 MHz.
xinput_p outp inp s1 vnw sky130_fd_pr__pfet_01v8 w=4.2 l=1.85 ad=1.218 as=1.218 pd=9.18 ps=9.18
xinput_n outn inn s2 vnw sky130_fd_pr__pfet_01v8 w=4.2 l=1.85 ad=1.218 as=1.218 pd=9.18 ps=9.18

* TRIODE DEGENERATION
* beta1/beta2 = (4.2/1.85)/(1/4) = 9.1
xtriode_p s1 inp s2 vnw sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtriode_n s2 inn s1 vnw sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LOADS
* Long channel for output resistance, W/L of 4 for VDS - VDSAT above zero at vcm - 0.1 V.
xload_p outp vcmfb vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 nf=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xload_n outn vcmfb vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 nf=2 ad=9.28 as=9.28 pd=64.58 ps=64.58

* WIRE LOADS
* Each femtofarad on a source node adds about 0.02 degrees of lead at 2 MHz, so these nets must stay short.
cwire_s1 s1 vss 2f
cwire_s2 s2 vss 2f

.ends bif_gm
