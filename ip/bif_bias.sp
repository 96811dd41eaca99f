.subckt bif_bias trim3 trim2 trim1 trim0 vbp vnw vcm vgc vdd vss

* BETA-MULTIPLIER CORE
* The pfet pair has the input pair's length. The wider cell runs at a third of the core's current
* density, so its g follows 1/R only in part, and the trim takes up the rest.
* The four wide devices share an n-well on the resistor node, which removes their body effect.
xcore_diode gp gp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=1.75 ad=1.508 as=1.508 pd=10.98 ps=10.98
xcore_wide1 nb gp sr sr sky130_fd_pr__pfet_01v8 w=5.2 l=1.75 ad=1.508 as=1.508 pd=10.98 ps=10.98
xcore_wide2 nb gp sr sr sky130_fd_pr__pfet_01v8 w=5.2 l=1.75 ad=1.508 as=1.508 pd=10.98 ps=10.98
xcore_wide3 nb gp sr sr sky130_fd_pr__pfet_01v8 w=5.2 l=1.75 ad=1.508 as=1.508 pd=10.98 ps=10.98
xcore_wide4 nb gp sr sr sky130_fd_pr__pfet_01v8 w=5.2 l=1.75 ad=1.508 as=1.508 pd=10.98 ps=10.98
xcore_res vdd sr vss sky130_fd_pr__res_high_po w=0.35 l=25.8
xcore_mirror1 gp nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcore_mirror2 gp nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcore_sink1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcore_sink2 nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58

* START-UP
* With no core current nb is low, st is pulled up and the kick device drags gp down.
xstart_pull st vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstart_sense st nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstart_kick gp st vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TRIM STAGE 3, 1 OR R^8
* Ratios within a stage come from equal widths and from lengths inside one model bin (8 to 20 um),
* because the kit moves the threshold of narrow devices differently at each corner.
xdac3_base p1 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdac3_extra e3 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdac3_switch p1 trim3 e3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TRIM STAGE 2, 1 OR R^4
* The PMOS stages switch their extra device at the source, because a drain switch near 0.8 V
* does not turn on at slow.
xdac2_diode1 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdac2_diode2 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdac2_base1 n2 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdac2_base2 n2 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdac2_extra n2 p1 e2 vdd sky130_fd_pr__pfet_01v8 w=8 l=17.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdac2_switch e2 trim2_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdac2_invert_p trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac2_invert_n trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* TRIM STAGE 1, 1 OR R^2
xdac1_diode1 n2 n2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=8.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdac1_diode2 n2 n2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=8.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdac1_base1 p3 n2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=8.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdac1_base2 p3 n2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=8.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdac1_extra e1 n2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdac1_switch p3 trim1 e1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TRIM STAGE 0, 1 OR R
xdac0_diode1 p3 p3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdac0_diode2 p3 p3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdac0_base1 nl p3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdac0_base2 nl p3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdac0_base3 nl p3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdac0_base4 nl p3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdac0_base5 nl p3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdac0_extra nl p3 e0 vdd sky130_fd_pr__pfet_01v8 w=8 l=18.6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdac0_switch e0 trim0_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdac0_invert_p trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac0_invert_n trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CELL BIAS LINES
* Copies of the cell's load and current source, each carrying IB. The diode that the DAC feeds is 1.52
* times as wide as the load, which sets the DAC's base so that tt trims to code 7 with the wider cell.
xload_diode nl nl vss vss sky130_fd_pr__nfet_01v8 w=97 l=8 nf=6 ad=28.13 as=28.13 pd=194.6 ps=194.6
xload_sink vbp nl vss vss sky130_fd_pr__nfet_01v8 w=64 l=8 nf=4 ad=18.56 as=18.56 pd=128.6 ps=128.6
xsource_diode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58

* HEADROOM REPLICA
* One cell side at rest, with the input's gate and drain both at vcm. The resistors across the
* source and the load share out what is left of the supply, so vcm sits midway between the two
* saturation edges. The bottom one is 10% shorter because the source's VDSAT exceeds the load's.
xreplica_source rs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xreplica_input vcm vcm rs vnw sky130_fd_pr__pfet_01v8 w=7.14 l=1.85 ad=2.071 as=2.071 pd=14.86 ps=14.86
xreplica_load vcm nl vss vss sky130_fd_pr__nfet_01v8 w=64 l=8 nf=4 ad=18.56 as=18.56 pd=128.6 ps=128.6
xreplica_top vdd rs vss sky130_fd_pr__res_high_po w=0.35 l=161
xreplica_bottom vcm vss vss sky130_fd_pr__res_high_po w=0.35 l=146
* The divider carries what the well copy's divider does, so the two stacks sit alike.
xreplica_divider rs vcm vss sky130_fd_pr__res_high_po w=0.35 l=537.5
xvcm_cap vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=25

* WELL REPLICA
* A second copy of the stack, whose input device is divided in half to give vnw: 0.57 V of forward bias
* at slow. Hot, where VSG is small and the junctions leak, their current through the lower half lifts
* vnw and holds the forward bias near 0.35 V. That current lands on this copy's own drain node and
* leaves vcm alone.
xwell_source rw vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xwell_input cw cw rw vnw sky130_fd_pr__pfet_01v8 w=7.14 l=1.85 ad=2.071 as=2.071 pd=14.86 ps=14.86
xwell_load cw nl vss vss sky130_fd_pr__nfet_01v8 w=64 l=8 nf=4 ad=18.56 as=18.56 pd=128.6 ps=128.6
xwell_top vdd rw vss sky130_fd_pr__res_high_po w=0.35 l=161
xwell_bottom cw vss vss sky130_fd_pr__res_high_po w=0.35 l=146
xwell_upper rw vnw vss sky130_fd_pr__res_high_po w=0.35 l=268.75
xwell_lower vnw cw vss sky130_fd_pr__res_high_po w=0.35 l=268.75

* VGC BUFFER
* Unity-gain follower of vcm, so that the receiver's gates never disturb the CMFB reference.
xgc_tail gt vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgc_plus gd vcm gt gt sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgc_minus vgc vgc gt gt sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgc_diode gd gd vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgc_mirror vgc gd vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvgc_cap vgc vss sky130_fd_pr__cap_mim_m3_1 w=20 l=25

.ends bif_bias
