# Layout of the first pole section bif_pole1

The first complex pole section is drawn by layout/bif_pole1.py, a klayout.db script that writes build/gds/bif_pole1.gds (`make layout`). It draws every device from plain shapes (diffusion, poly, contacts, implants and wells) and wires it with straight met1 strips into met2 tracks at fixed heights. No kit PCell, router or generator is used. The script is a set of tables (the floorplan, the tracks of each row, the strips of each cell) and the few functions that draw them: a strip of MOS fingers, a tap, a MIM. The script reads W, L and the nets of every device from ip/bif_gm.sp, ip/bif_damp.sp, ip/bif_cmfb.sp and ip/bif_pole1.sp each time it runs, so a change of size moves the floorplan with it. A device has the finger count of its block file's nf where that is given (the current sources and loads of bif_gm, the tails of bif_cmfb), and otherwise the fewest fingers of at most 16 um (NMOS), 7.2 um (PMOS in the vnw well) or 6 um (PMOS in the vdd well). It stops with a message if a device no longer fits its strip, if the devices of a pair or chain no longer agree in size or nodes, if a net has no track in the band it leaves by, or if the ports, instances or devices of bif_pole1, bif_gm, bif_damp or bif_cmfb differ from the tables.

The same make target writes build/lvs/bif_pole1.sp (layout/join_schematic.py), which holds bif_pole1 with the bif_gm, bif_damp and bif_cmfb that it uses, without their estimated wire loads. LVS compares the layout with this file.

## Floorplan

The tables at the head of the script fix the placement and the slot of every track; the sizes come from ip/. Two symmetries hold by construction. A point reflection through the centre of the array takes every I cell to an I cell of the same group and every Q cell to a Q cell of the same group, so each group is a cross-quad over a column pair (c, 7-c) and the two unit rows. A mirror about the vertical axis x = 0 takes each I cell to the Q cell of the same group, and the trunks, capacitor stubs and port labels of I to those of Q.

Rows, top down:

| Row | Left of the channel | Right of the channel |
| --- | --- | --- |
| C1, far row | xcap_i1a | xcap_q1a |
| C1, near row | xcap_q1b | xcap_i1b |
| Amplifier, upper | dummy, xcmfb_i half a | xcmfb_q half a, dummy |
| Unit, upper (c0 to c7) | dummy, xcouple_i1, xterm_i, xcouple_i3, xtrim_i1 | xtrim_q1, xcouple_q3, xterm_q, xcouple_q1, dummy |
| Unit, lower (c0 to c7) | dummy, xcouple_q2, xmain_q2, xcouple_q4, xtrim_q2 | xtrim_i2, xcouple_i4, xmain_i2, xcouple_i2, dummy |
| Amplifier, lower | dummy, xcmfb_q half b | xcmfb_i half b, dummy |
| Ballast, near row | xcm_ip | xcm_qp |
| Ballast, far row | xcm_qn | xcm_in |

Groups: the terminations and main cells (xterm and xmain), the couplings (xcouple_i against xcouple_q), the tenth-scale cells (xtrim_i against xtrim_q), the two amplifiers, the C1 halves and the ballast capacitors. In each the I and Q centroids of gate area (or capm area) coincide. Every unit cell, amplifier half and capacitor is its own instance in the top cell, named by GDS property 1 after its netlist instance or device; dummy columns carry no property.

The column widths are symmetric about the axis, with the tenth-scale bif_damp columns in the middle. All cells of a row share one orientation. The lower unit row is the upper one mirrored in y about their shared edge, and its tracks carry the other channel on each slot, so each I track of one row has the surroundings of its Q twin in the other. The lower amplifier row is likewise the mirror of the upper one.

Each cell is a column of seven bands, bottom up:

| Band | Contents |
| --- | --- |
| 0 | Tracks for vss, vctl_i and vctl_q (unit rows), or vss and vdd (amplifier rows) |
| 1 | NMOS loads (unit rows), or the mirror device and start-up follower of the half (amplifier rows), with substrate taps above and below |
| 2 | Tracks for the node lines n1 and n2, vcm, cmfb_i, cmfb_q and the amplifiers' sum nodes |
| 3 | PMOS in the n-well vnw (input and triode devices, sense devices, degeneration chain), with the vnw tap on top |
| 4 | Tracks for the source nodes (s1 and s2, or the half's two tail nodes) and vnw |
| 5 | PMOS in an n-well on vdd (cell current sources, amplifier tails), with the vdd tap on top |
| 6 | Tracks for vdd and vbp |

A contact leaves its band upward or downward by a met1 strip and ends on a via1 to its track. One set of tracks in a track band serves the device bands on both sides. The local nets s1 and s2 take the lower slots of band 4, below vnw. A change of size in ip/ that brought a strip coming up next to one coming down with another net would show as a DRC or LVS error. Every track of the block's nets runs the full width of its row, so each I track has the length of its Q twin. A slot whose net a row does not use (the node 2 slots of the upper unit row) is a vss shield. A vss track separates the classes of signal. The two node 1 lines of a channel stand either side of the other channel's pair (n1ip, vss, n1qp and n1qn, vss, n1in), so that the I and Q lines of a row lie at the same mean height: the termination cells take node 1 at their inputs where the main cells take node 2, and the strips of one channel would otherwise be longer in sum.

Each bif_cmfb is drawn as two half-columns of equal devices. Half a holds tail_a1 and tail_a2, sense_a1 and sense_a2, the degeneration chain a (whole, since LVS cannot merge series devices), mirror_in and rescue_p; half b the b devices, mirror_out and rescue_n. The sum node joins the two halves through a trunk.

## Devices and dummies

Pairs with several fingers are interleaved with coincident centroids. The gm sources (24/2, nf = 4) and loads (64/8, nf = 4) are drawn AABBBBAA with the shared supply at both ends, and the amplifier tails (nf = 2) ABBA. Each device keeps its total W (24, 64 and 8.4 um in the extraction). Single-finger devices are one finger, the 7.14 um input device of bif_gm among them.

Every band of every cell ends in a dummy finger of the size of its neighbour at both ends, gate, source and drain on the band's body (vss, vnw or vdd), so LVS drops it and it is off. Where the strip ends on the body net, as the gm loads and sources do, the dummy shares that diffusion at the finger pitch. Elsewhere it stands a strip gap away, as the next strip does, so that no signal node carries a dummy's gate or diffusion. Each row also ends in a dummy column.

A dummy abutted to a signal or source end would share that node's diffusion and need its gate on a rail (vdd or vss; vnw sits 0.35 to 0.57 V below the sources and would leave it half on). LVS drops a dummy whose terminals are all on one net but keeps one with its gate on another, so such a finger stays a device that the schematic lacks. A trial drawing with a dummy abutted at every strip end failed `signoff extract signoff/bif_pole1.toml` with 23 NMOS and 210 PMOS in the layout against 12 and 128 in the schematic (parallel ones as one). By its geometry each node 1 line would also carry the outer diffusion of ten dummies, 26.3 um2 in all (six 7.14 um and two 0.715 um PMOS ends, two 6.4 um NMOS ends), and s1 of a unit cell 5.1 um2 against 3.3 um2 on s2, since the triode pair ends on s1 at both sides. We keep the separate dummies.

## Wells and taps

The input and triode PMOS of every cell and the amplifiers' sense and degeneration devices share the band 3 n-well, tied to vnw. The current sources and amplifier tails sit in the band 5 n-well, tied to vdd. NMOS bodies are the substrate, tapped to vss above and below band 1. A p-tap ring on vss surrounds the whole core, joined in metal to every vss shield track at both sides.

## Capacitors

The four C1 halves form a cross-quad above the array and the four 1 pF ballast capacitors another below it, both centred on the axis. In each quad the row nearer the array leaves the channel free for the trunks, seven met2 lanes (vss, n1ip, n1in, vss, n1qp, n1qn, vss) run between the two rows, and the far row is the near one mirrored about the lanes. Each capm is drawn at exactly the schematic's W and L, on its own met3 plate, and the top plate (a MIM's first node) is contacted by one row of via3 along the edge that faces the lanes, because a met4 patch over the whole plate would add its overlap with the bottom plate to the node. Each plate reaches its lane by a met3 stub beside the plate. C1 stays split in two halves of opposite orientation, so each side of node 1 sees one top and one bottom plate.

## Trunks and ports

The met3 trunks stand in a channel between columns 3 and 4 that runs through every row. Each I net has its trunk at -x and its Q twin at +x (n1ip and n1qp at 1.2 um, n1in and n1qn at 2.4 um, then n2, vctl, cmfb and the sum nodes), each pair reaching the same span. vdd, vbp, vcm and vnw have a trunk on each side, and vss one on the axis. Every track ends on its trunk through a via2. The port labels are on the trunks (met3 text, 70/5) in the top cell, at mirrored places.

The ports are in the schematic's order:

| Port | Function |
| --- | --- |
| n1ip, n1in, n1qp, n1qn | Node 1 of the I and Q paths (integrator outputs, capacitors) |
| n2ip, n2in, n2qp, n2qn | Node 2, the inputs of the main cells |
| vbp | Gate of the current sources and amplifier tails |
| vnw | Shared n-well of the input, triode, sense and degeneration devices |
| vcm | Common-mode reference of both amplifiers |
| vctl_i, vctl_q | Gates of the NMOS loads of each path |
| cmfb_i, cmfb_q | Outputs of the two amplifiers |
| vdd, vss | Supply |

## Results

From `signoff run signoff/bif_pole1.toml` on revision c6dc9c0 (KLayout's kit deck with front end, back end and grid checks, Magic's full rules, Magic extraction with netgen, and the ac bench at each corner on the extracted core in the full circuit), with the GDS of `make layout`:

| Check | Result |
| --- | --- |
| Core size | 659.3 um by 310.3 um, 204,545 um2, the substrate ring included |
| DRC, KLayout sky130A_mr.drc | 0 errors |
| DRC, Magic drc(full) | 0 errors |
| LVS, netgen | 176 devices and 17 ports match |
| Extraction | capacitance only, 7982 fF of wiring |
| Planted fault c1_lane | caught by LVS (6 MIM capacitors in the layout, 8 in the schematic) |
| Verdict | SIGNOFF PASS |

Image rejection over 1.5 to 2.5 MHz (irr_band, at least 40 dB), extracted core in the full circuit with the wire loads of nodes 2 and 3 rescaled from this extraction, after trim:

| Corner | tt | slow | fast |
| --- | --- | --- | --- |
| irr_band | 48.0 dB | 46.8 dB | 47.5 dB |
| Trim code | 7 | 12 | 3 |
| Centre frequency | 2.006 MHz | 1.986 MHz | 2.029 MHz |
| Gain at 2 MHz less gain at 3 MHz | 16.6 dB | 15.6 dB | 15.7 dB |

Wiring capacitance of the extracted core (sum of every wiring capacitor on the net):

| Net | n1ip | n1in | n1qp | n1qn | n2ip | n2qp | vctl_i | vctl_q | cmfb_i | cmfb_q | sum node of an amplifier | s1 of a unit cell |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Wiring (fF) | 377.0 | 378.6 | 377.5 | 377.9 | 77.5 | 78.1 | 509.3 | 509.3 | 97.9 | 98.3 | 118 | 8 |

Node 1 carries 755.7 fF of wiring in I (n1ip and n1in) and 755.4 fF in Q, 0.04% apart. Every coupling of a signal net (n1, n2, vctl, cmfb) to a bias net (vbp, vnw, vcm, vdd, vss) lies within 0.8 fF of its mirror in the other channel; the largest difference is n1in to vss (218.5 fF) against n1qn to vss (217.7 fF). The I and Q centroids of gate area, or of capm area, coincide in every group. The sum node of each amplifier now runs from half a to half b through the array, at 118 fF. The balance bench of the same CI run (signoff/bitimage_filter.toml) gives a centroid offset of 0 um in every group, node 1 at 697.3 fF of wiring in I against 697.1 fF in Q when the coupling between the two sides of a node is counted once (0.030%), and 0.76 fF as the largest mirrored coupling difference. The nodes bench, which simulates the extracted core, is where C1 takes the wiring into account.

The image doc/layout_pole1.png is drawn from the built GDS by layout/render_png.py (`make layout-png`).
