# Headroom budget

The unit cell stacks a PMOS current source, the input device and its NMOS load between the supplies, and the same node is the input of the next cells and the output of its own. The source of the input device follows its gate, so a node that swings up squeezes the current sources of the cells it feeds, and a node that swings down squeezes the loads on it. The budget is tightest at slow (ss, 1.62 V, -40 C), where pfet_01v8 has a threshold of 1.14 V and the trim picks code 14 (IB = 4.1 uA).

## Window at rest

Figures from the gm bench, whose reference cell now sits at vcm under its own CMFB amplifier (`signoff sim signoff/bitimage_filter.toml gm --corner CORNER --samples 0`, on this revision). The margins are the least over the four cases of inputs and outputs held at vcm plus or minus 0.10 V.

| Part | Plan | slow | tt | fast |
| --- | --- | --- | --- | --- |
| Well forward bias on the input and triode devices | 0.35 V | 0.58 V | 0.52 V | 0.38 V |
| vcm from the bias replica | middle of 0.18 to 0.27 V | 0.221 V | 0.344 V | 0.457 V |
| Least VSD - VDSAT of the sources, nodes at vcm + 0.10 V | | 56 mV | 185 mV | 332 mV |
| Least VDS - VDSAT of the loads, nodes at vcm - 0.10 V | | 46 mV | 152 mV | 250 mV |
| Phase of g at 2 MHz | 0.2 deg | 0.18 deg | 0.11 deg | 0.00 deg |

The plan assumed an overdrive of 0.13 V for the input pair. The cell needs IB/g of about 0.7 V for its IM3 budget, and with alpha = 3.3 that is U = 0.21 V, which costs 80 mV of the window. The deeper well bias of this revision (half of the input's VSG, from a second copy of the replica stack) wins back about 50 mV at slow. Hot, the junctions' own current through the divider holds the forward bias near 0.35 V, and it lands on the copy's drain node, so vcm stays where the first replica puts it. With the bias from the first replica alone, that current lifted vcm by 90 mV at fast and cut the margin of node 3's common-mode loop to 45 degrees.

## Under the two-tone test

The im3 bench prints, over its 20 us window, the tones, IM3 and common-mode ripple of every node, and the least saturation margin of the sources fed by each node and of the loads on it (`signoff run signoff/bitimage_filter.toml`, extracted pole 1, on this revision).

| Figure | slow (code 14) | tt (code 8) |
| --- | --- | --- |
| IM3 at the output | -25.1 dBc | -37.9 dBc |
| IM3 at node 1, node 2 | -33.2, -28.8 dBc | -40.2, -41.3 dBc |
| Tones at node 1 (1.95 / 2.05 MHz) | 128 / 140 mV | 112 / 115 mV |
| Common-mode ripple at 100 kHz, nodes 1, 2, 3 | 16.3, 11.4, 8.9 mV | 5.9, 4.9, 3.9 mV |
| Range of node 1 | 0.117 to 0.393 V | 0.223 to 0.451 V |
| Least VSD - VDSAT, sources fed by node 1, 2, 3 | 38, 58, 63 mV | 194, 203, 201 mV |
| Least VDS - VDSAT, loads on node 1, 2, 3 | 37, 60, 59 mV | 131, 150, 143 mV |

At slow every device stays in saturation by the model's VDSAT, and still the filter gives -22 dBc. The loads' output conductance rises steeply within the last 150 mV above VDSAT. An operating-point sweep of nfet_01v8 (W/L = 4, L = 8 um, 4.1 uA) at ss, -40 C gave 0.31 uS at VDS = 0.30 V, 0.54 uS at 0.20 V, 1.2 uS at 0.15 V and 5.4 uS at 0.10 V, against a g of 5.7 uS. Ten or more loads share each node, so over the swing each node carries a conductance that changes by a large fraction of g. The even-order part of it rectifies the two tones into the common-mode ripple of the table, which the CMFB loops (unity gain at 0.14 to 0.16 MHz at slow) do not remove, and which mixes back into the differential signal. At tt, with 130 mV or more to spare, IM3 is set by the cells themselves.

Node 1 swings 1.3 to 1.45 times the output at slow, because the loss on node 2 (about 0.37 g there) raises the voltage that node 1 needs to drive the output (V1/V3 is about 1 + gd/g).

## Attempts on IM3 at slow

The row im3 is missed at slow and listed in signoff/pending. The runs below are of the im3 deck at slow and code 14, with the tones levelled to 100 mV at the output. The first two are of the committed design at the time. The others were made on copies of the blocks, with the changes named, and are not in the repository.

| Change | IM3 at the output |
| --- | --- |
| First cut | -17.2 dBc |
| Attempt 1: node 2 loss cut from 0.5 g to 0.37 g by a crossed tenth-scale cell | -17.2 dBc |
| Well bias at 0.42 of VSG instead of a third | -20.1 dBc |
| Attempt 2, kept: well bias at half of VSG, mixer current delivered net and folded sources centred | -22.2 dBc (sign-off bench, extracted pole 1) |
| Attempt 2 with the CMFB degeneration lengthened from 16 to 20 um for loop margin (kept, this revision) | -25.1 dBc (sign-off run), -18.9 to -26.7 dBc over 10 mismatch samples |
| Half of VSG with 24/2 current sources (VDSAT 0.09 V) | -22.6 dBc, with 0.36 deg of phase at slow |
| The same with vcm raised 18 or 31 mV | -23.8, -23.9 dBc |
| The same with loads of W/L 8 | -22.0 dBc |
| 12/1 current sources | -15.4 dBc |
| Node 1 scaled to half its impedance (twice the cells and C1 on node 1) | -21.7 dBc, node 1 alone -34.1 dBc |
| Attempt 3: ballast capacitors returned to the load lines (a common-mode feed-forward), loads 16/4 | -20.5 dBc at 95 mV, common-mode ripple down to 1 mV |

None of them brings the loads and sources to the 130 mV margin that holds IM3 under -38 dBc at tt. That margin at both ends of a 0.2 V swing needs about 0.15 to 0.2 V more than the stack has at 1.62 V and -40 C with this cell. We see these ways forward, each a change of architecture that must be reviewed before it lands: a lower IB/g at slow traded against the cell's 18 dB of IM3 margin there (gm bench: -74 dBc alone at slow), a load whose conductance does not depend on VDS at 0.1 to 0.2 V, or a trim that moves g by the degeneration instead of the current, so that U does not grow by 25% at slow.
