# Layout of the first pole section bif_pole1

The first complex pole section is drawn by layout/bif_pole1.py, a klayout.db script that writes build/gds/bif_pole1.gds (`make layout`). It draws every device from plain shapes (diffusion, poly, contacts, implants and wells) and wires it with straight met1 strips into met2 tracks at fixed heights. No kit PCell, router or generator is used. The script reads W, L and the nets of every device from ip/bif_gm.sp, ip/bif_damp.sp, ip/bif_cmfb.sp and ip/bif_pole1.sp each time it runs, so a change of size moves the floorplan with it. A device has the finger count of its block file's nf where that is given (the current sources and loads of bif_gm, the tails of bif_cmfb), and otherwise the fewest fingers of at most 16 um (NMOS), 7.2 um (PMOS in the vnw well) or 6 um (PMOS in the vdd well). It stops with a message if a device no longer fits its strip, or if the ports, instances or capacitors of bif_pole1 change.

The same make target writes build/lvs/bif_pole1.sp (layout/join_schematic.py), which holds bif_pole1 with the bif_gm, bif_damp and bif_cmfb that it uses, without their estimated wire loads. LVS compares the layout with this file.

## Floorplan

The core is built from columns, one per unit cell, amplifier or dummy. Each kind is drawn once as its own cell (bif_gm, bif_damp, bif_cmfb, and two dummy columns) and placed as often as needed. Every column has the same seven bands, bottom up:

| Band | Contents |
| --- | --- |
| 0 | Tracks for vss, vctl_i and vctl_q (unit rows), or vss and vdd (amplifier rows) |
| 1 | NMOS loads (unit rows), or the output mirror and start-up followers (amplifier rows), with substrate taps above and below |
| 2 | Tracks for the node lines n1 and n2, vcm, cmfb_i, cmfb_q and the amplifier's sum node |
| 3 | PMOS in the n-well vnw (input and triode devices, sense pairs, degeneration chains), with the vnw tap on top |
| 4 | Tracks for the source nodes (s1 and s2, or sa1 to sb2 in the amplifier) and vnw |
| 5 | PMOS in an n-well on vdd (cell current sources, amplifier tails), with the vdd tap on top |
| 6 | Tracks for vdd and vbp |

A contact leaves its band upward or downward by a met1 strip and ends on a via1 to its track. The script checks, for every kind of column in a row, whether a strip coming up into a track band ever lies within 0.5 um in x of a strip coming down with another net. Where none does, as in both track bands between device bands of this revision, one set of tracks serves both sides. Otherwise the band is split into a lower group, reached only from below, and an upper group, reached only from above, and a net that both sides need gets a track in each, joined by a met1 jumper in the column (local nets) or by its trunk (nets of the block).

Rows, bottom up:

| Row | Columns, left to right |
| --- | --- |
| Unit, lower | dummy, couple_i3, couple_q3, main_q2, trim_q2, trim_i2, term_q, couple_q4, couple_i4, dummy |
| Unit, upper | dummy, couple_q1, couple_i1, term_i, trim_i1, trim_q1, main_i2, couple_i2, couple_q2, dummy |
| Amplifier I | dummy, cmfb_i, dummy |
| Amplifier Q | dummy, cmfb_q, dummy |

Every full-size I cell of the unit rows has its Q twin of the same group at the point reflection through the centre of the two rows, and each tenth-scale cell has the other cell of its own channel there. The centroid of each group (terminations, main cells, coupling Q to I, coupling I to Q, tenth-scale cells) therefore lies at that centre, and so does that of each coupling group and each channel's pair of tenth-scale cells on its own. The single termination and main cell of a channel cannot be centred alone. The I ones sit in the upper row, so the centroid of the six full-size I cells lies a third of a row pitch above that of the Q cells, at the same x.

Each row ends in a dummy column at both sides, with one finger of the first device of the row's cell in each band and every terminal on the band's body net (vss, vnw, vdd). LVS drops these shorted devices.

Each amplifier has a row of its own, so that its node tracks stop at the amplifier and the I and Q rows are alike. Every track of a node runs from its trunk to its last via, and its twin in the other channel is drawn to the same length. The node tracks in band 2 are on a 1.2 um pitch, the others on 0.6 um. A vss track separates the I node lines from the Q node lines, node 1 from node 2, and the control lines (vctl, cmfb, vcm) from the node lines. The control lines are in band 0 or in the amplifier rows, away from the unit cells' node tracks.

The source nodes s1 and s2 of a cell stay inside its column. The input and triode devices sit under the current sources, and each source node is one short met2 track between them, at 5 fF of wiring in the extraction below.

## Wells and taps

The input and triode PMOS of every cell and the amplifier's sense and degeneration devices share the band 3 n-well, which runs the length of each row and is tied to vnw. The current sources and amplifier tails sit in the band 5 n-well, tied to vdd. The two wells are a track band apart (2.4 um in the unit rows, 3.6 um in the amplifier rows). NMOS bodies are the substrate, tapped to vss above and below band 1, because every n-diffusion must lie within 15 um of a substrate tap.

## Capacitors

The capacitors stand left of the trunks. The four C1 halves form a 2 by 2 quad in which each channel's two halves lie on a diagonal (i1a and i1b, q1a and q1b), so I and Q share the quad's centre. The four 1 pF ballast capacitors form a second quad below it, with n1ip and n1in on one diagonal and n1qp and n1qn on the other, all on one met3 plate tied to vss. Each capm is drawn at exactly the schematic's W and L. The top plate is contacted by one row of via3 along the edge that faces its lane, because a met4 patch over the whole plate would add its overlap with the bottom plate to the node. Each plate reaches its node's trunk by its own met4 lane.

## Trunks and ports

Every net of the block has one met3 trunk left of the rows, and every track of that net ends on it through a via2. The port labels are on these trunks (met3 text, 70/5) in the top cell. vctl_i (the gates of the I loads) and cmfb_i (the output of the I amplifier) are separate trunks and separate ports, as are vctl_q and cmfb_q.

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

From `signoff run signoff/bif_pole1.toml` in the CI run of revision 52b71f5 (KLayout's kit deck with front end, back end and grid checks, Magic's full rules, Magic extraction with netgen, and the ac bench at each corner on the extracted core in the full circuit), with the GDS of `make layout`:

| Check | Result |
| --- | --- |
| Core size | 575.9 um by 230.2 um, 132,604 um2 |
| DRC, KLayout sky130A_mr.drc | 0 errors |
| DRC, Magic drc(full) | 0 errors |
| LVS, netgen | 176 devices and 17 ports match |
| Extraction | capacitance only, 6501 fF of wiring |
| Verdict | SIGNOFF PASS |

Image rejection over 1.5 to 2.5 MHz (irr_band, at least 40 dB), extracted core in the full circuit, after trim:

| Corner | tt | slow | fast |
| --- | --- | --- | --- |
| irr_band | 47.1 dB | 44.6 dB | 46.4 dB |
| Trim code | 7 | 13 | 3 |
| Centre frequency | 1.963 MHz | 2.020 MHz | 1.995 MHz |
| Peak transimpedance | 99.6 dBohm | 97.4 dBohm | 100.6 dBohm |
| Gain at 2 MHz less gain at 3 MHz | 18.6 dB | 14.5 dB | 17.1 dB |

The cells of this revision are wider (input pair 7.14 um in one finger, sources 24 um and loads 64 um in four fingers each), so the well band's widest finger is 7.2 um and the core grew from 82,782 um2. The C1 halves are 4.43 um square, since node 1's lines, loads and receivers now hold most of C1.

Wiring capacitance of the extracted core (sum of every wiring capacitor on the net, from the netlist of the run above):

| Net | n1ip | n1in | n1qp | n1qn | n2ip | n2qp | vctl_i | vctl_q | cmfb_i | s1 of a unit cell |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Wiring (fF) | 378 | 387 | 388 | 387 | 38 | 37 | 436 | 475 | 19 | 11 |

Of the 378 fF on n1ip, 106 fF is to n1in and 178 fF to vss. The I and Q sides of node 1 differ by up to 3% in wiring, and vctl_i and vctl_q by 9%, because this floorplan does not draw I and Q alike. The nodes bench, which simulates the extracted core, is where C1 takes the wiring into account.

The image doc/layout_pole1.png is drawn from the built GDS by layout/render_png.py (`make layout-png`).
