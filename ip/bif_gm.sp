.subckt bif_gm inp inn outp outn vbp vnw vcmfb vdd vss

* CURRENT SOURCES
* Twice the width of the first cut at the same current, for a lower VDSAT at slow.
* Four 6 um fingers, as drawn. The kit bins a 6 um finger apart from a wider one, 8% apart in current.
xsource_p s1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsource_n s2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58

* INPUT PAIR
* Wide for a low overdrive, so that VSG leaves room at slow. One finger: two 3.57 um fingers fall in
* another model bin and gave -48 dBc and 0.26 degrees of phase. The gate area balances the lead of the
* source-node capacitance at 2 MHz.
xinput_p outp inp s1 vnw sky130_fd_pr__pfet_01v8 w=7.14 l=1.85 ad=2.071 as=2.071 pd=14.86 ps=14.86
xinput_n outn inn s2 vnw sky130_fd_pr__pfet_01v8 w=7.14 l=1.85 ad=2.071 as=2.071 pd=14.86 ps=14.86

* TRIODE DEGENERATION
* beta1/beta2 = (7.14/1.85)/(1.93/4) = 8.0, the most linear ratio at tt and slow for this width
xtriode_p s1 inp s2 vnw sky130_fd_pr__pfet_01v8 w=1.93 l=4 ad=0.5597 as=0.5597 pd=4.44 ps=4.44
xtriode_n s2 inn s1 vnw sky130_fd_pr__pfet_01v8 w=1.93 l=4 ad=0.5597 as=0.5597 pd=4.44 ps=4.44

* LOADS
* Long channel for output resistance. W/L of 8 keeps VDSAT low, so that gds stays below 1 uS at
* vcm - 0.1 V at slow.
xload_p outp vcmfb vss vss sky130_fd_pr__nfet_01v8 w=64 l=8 nf=4 ad=18.56 as=18.56 pd=128.6 ps=128.6
xload_n outn vcmfb vss vss sky130_fd_pr__nfet_01v8 w=64 l=8 nf=4 ad=18.56 as=18.56 pd=128.6 ps=128.6

* WIRE LOADS
* Each femtofarad on a source node adds about 0.02 degrees of lead at 2 MHz, so these nets must stay short.
cwire_s1 s1 vss 2f
cwire_s2 s2 vss 2f

.ends bif_gm
