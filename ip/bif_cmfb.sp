.subckt bif_cmfb outp outn vcm vctl vbp vnw vdd vss

* TAIL SOURCES
* A sixteenth of the cell's IB per source, on a large area, in two 4.2 um fingers. The amplifier's offset is its current
* mismatch over its small transconductance, so these currents must match well and stay small.
xtail_a1 sa1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=11.2 nf=2 ad=2.436 as=2.436 pd=17.38 ps=17.38
xtail_a2 sa2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=11.2 nf=2 ad=2.436 as=2.436 pd=17.38 ps=17.38
xtail_b1 sb1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=11.2 nf=2 ad=2.436 as=2.436 pd=17.38 ps=17.38
xtail_b2 sb2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=11.2 nf=2 ad=2.436 as=2.436 pd=17.38 ps=17.38

* SENSE PAIRS
xsense_a1 sumx outp sa1 vnw sky130_fd_pr__pfet_01v8 w=4.2 l=3.7 ad=1.218 as=1.218 pd=9.18 ps=9.18
xsense_a2 vctl vcm sa2 vnw sky130_fd_pr__pfet_01v8 w=4.2 l=3.7 ad=1.218 as=1.218 pd=9.18 ps=9.18
xsense_b1 sumx outn sb1 vnw sky130_fd_pr__pfet_01v8 w=4.2 l=3.7 ad=1.218 as=1.218 pd=9.18 ps=9.18
xsense_b2 vctl vcm sb2 vnw sky130_fd_pr__pfet_01v8 w=4.2 l=3.7 ad=1.218 as=1.218 pd=9.18 ps=9.18

* DEGENERATION
* Two long, narrow devices in series (20 um is the kit's longest bin), so that each pair's transconductance
* is set by this resistance. The loads on vctl have a large gain of their own, and the amplifier must stay
* slow against them. At 16 um node 3's loop had 45 degrees at ss, 1.98 V, -40 C.
xdegen_a1a sa1 outp ma1 vnw sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdegen_a1b ma1 outp sa2 vnw sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdegen_a2a sa2 vcm ma2 vnw sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdegen_a2b ma2 vcm sa1 vnw sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdegen_b1a sb1 outn mb1 vnw sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdegen_b1b mb1 outn sb2 vnw sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdegen_b2a sb2 vcm mb2 vnw sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdegen_b2b mb2 vcm sb1 vnw sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OUTPUT MIRROR
* vctl is a high-impedance node. The gate capacitance of every load on it is the dominant pole of the
* common-mode loop, and the node's own pole comes second.
xmirror_in sumx sumx vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_out vctl sumx vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* START-UP AID
* At power-up the nodes rise towards vdd while vctl still sits at 0 V, and the amplifier's 0.4 uA alone
* would take 30 us to lift the load gates. These followers pull vctl up while either side is far above
* it, and are cut off (VGS below zero) whenever the node is within its window.
xrescue_p vdd outp vctl vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrescue_n vdd outn vctl vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends bif_cmfb
