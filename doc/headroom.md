# Headroom budget

The unit cell stacks a PMOS current source, the input device and its NMOS load between the supplies, and the same node is the input of the next cells and the output of its own. The source of the input device follows its gate, so a node that swings up squeezes the current sources of the cells it feeds, and a node that swings down squeezes the loads on it. The budget is tightest at 1.62 V wherever the trim must buy g: at slow (ss, -40 C), at fs, -40 C, and at ff and sf, 105 C, each with R and C high.

We budget the window in conductance as well as in volts. A load or source that is in saturation by VDS - VDSAT can still add an output conductance that moves with the signal, and ten or more devices share each node. A 32/8 nfet_01v8 at 4.3 uA and slow has gds 5.8 / 2.9 / 1.3 / 0.57 / 0.32 uS at VDS 0.10 / 0.12 / 0.15 / 0.20 / 0.30 V, against a unit g of about 5.6 uS.

## The cell of this revision

The first drawn cell (input 4.2/1.85, triode 1/4, sources 12/2, loads 32/8) needed IB/g of 0.7 V and so an overdrive U of about 0.2 V at slow, and the trim raised IB to 4.1 uA there. This revision widens the input pair 1.7 times at beta ratio 8 (input 7.14/1.85, triode 1.93/4), so that the same g takes less current and a lower U, and doubles the width of the sources (24/2) and of the loads (64/8) at the same current, so that their VDSAT falls. Ratio 8 came out of a sweep of the gm bench at tt and slow:

| Input width, ratio | Cell IM3 at tt | Cell IM3 at slow | IB at slow | Phase at slow |
| --- | --- | --- | --- | --- |
| 1.4 times, 6.5 | -59.5 dBc | -54.3 dBc | 2.62 uA | 0.07 deg |
| 1.4 times, 8 | -63.1 dBc | -67.2 dBc | 3.17 uA | 0.17 deg |
| 1.4 times, 9.1 | -57.7 dBc | -70.2 dBc | 3.44 uA | 0.23 deg |
| 1.7 times, 6.5 | -58.6 dBc | -51.9 dBc | 2.18 uA | -0.01 deg |
| 1.7 times, 8 (kept) | -58.9 dBc | -67.4 dBc | 2.62 uA | 0.09 deg |
| 1.7 times, 9.1 | -54.6 dBc | -63.1 dBc | 3.17 uA | 0.16 deg |
| 2 times, 6.5 | -60.3 dBc | -53.6 dBc | 2.18 uA | -0.05 deg |
| 2 times, 8 | -54.2 dBc | -61.0 dBc | 2.62 uA | 0.05 deg |
| 2 times, 9.1 | -50.9 dBc | -55.3 dBc | 2.89 uA | 0.12 deg |

These runs were made on copies of the blocks before the trim was recentred (`signoff sim signoff/bitimage_filter.toml gm --corner tt,slow --schematic --samples 0`), with the input pair as one finger. The two-finger input pair fell in another model bin and lost 10 to 20 dB (doc/failure_input_fingers.md).

## Window at rest

Figures from the gm bench (schematic cell, at the code that each corner trims to in the whole filter with the extracted core). The margins are the least over the four cases of inputs and outputs held at vcm plus or minus 0.10 V, and the gds figures the largest over the same cases.

| Part | slow | tt | fast |
| --- | --- | --- | --- |
| Trim code | 13 | 7 | 3 |
| IB, g, IB/g | 2.49 uA, 5.91 uS, 0.42 V | 2.25 uA, 4.88 uS, 0.46 V | 2.34 uA, 4.56 uS, 0.51 V |
| Well forward bias on the input and triode devices | 0.55 V | 0.48 V | 0.35 V |
| vcm from the bias replica | 0.255 V | 0.378 V | 0.489 V |
| Least VSD - VDSAT of the sources, nodes at vcm + 0.10 V | 134 mV | 274 mV | 411 mV |
| Least VDS - VDSAT of the loads, nodes at vcm - 0.10 V | 105 mV | 215 mV | 311 mV |
| Largest gds of a source, of a load | 0.27, 0.51 uS | 0.10, 0.20 uS | 0.07, 0.15 uS |
| Cell IM3, two 100 mV tones | -66.8 dBc | -58.8 dBc | -61.1 dBc |
| Phase of g at 2 MHz | 0.08 deg | 0.06 deg | 0.00 deg |

The runs are `signoff sim signoff/bitimage_filter.toml gm --corner tt,slow,fast --samples 0` on revision 52b71f5.

## Under the two-tone test

The im3 bench prints, over its 20 us window, the tones, IM3 and common-mode ripple of every node, the least saturation margin and the largest gds of the sources fed by each node and of the loads on it, and the unit g taken from the passband transimpedance. Figures from the sign-off run named in the README (extracted pole 1, revision 52b71f5).

| Figure | slow (code 13) | tt (code 7) |
| --- | --- | --- |
| IM3 at the output | -28.3 dBc | -44.4 dBc |
| IM3 at node 1, node 2 | -37.5, -30.9 dBc | -45.0, -47.8 dBc |
| First tone at node 1, node 2 | 118, 95 mV | 117, 88 mV |
| Common-mode ripple at 100 kHz, nodes 1, 2, 3 | 11.5, 6.2, 6.5 mV | 5.6, 2.9, 2.9 mV |
| Range of node 1 | 0.138 to 0.391 V | 0.254 to 0.491 V |
| Least VSD - VDSAT, sources fed by node 1, 2, 3 | 149, 162, 159 mV | 294, 305, 301 mV |
| Least VDS - VDSAT, loads on node 1, 2, 3 | 87, 105, 107 mV | 190, 218, 208 mV |
| Largest gds of one load on node 1, 2, 3 | 0.72, 0.50, 0.49 uS | 0.25, 0.20, 0.21 uS |
| Largest gds of one source fed by node 1, 2, 3 | 0.23, 0.20, 0.21 uS | 0.09, 0.09, 0.09 uS |
| Unit g from the transimpedance | 6.75 uS | 5.23 uS |

The loads and sources now keep 90 mV or more above VDSAT at slow, and no single device's gds passes 1 uS. IM3 at slow is still 7 dB short. The largest gds of one device is only a tenth of g, but seven to twelve such devices share each node and their conductance rises exponentially towards the bottom of the swing, and the common-mode ripple at the 100 kHz beat, which the CMFB loops do not remove, moves all of them together. Node IM3 grows from node 1 to the output, where the output's own swing is fixed by the specification.

## Attempts on IM3 at slow

The runs below are of the im3 deck at slow, with the tones levelled to 100 mV at the output (`signoff sim signoff/bitimage_filter.toml im3 --corner slow --schematic --samples 0`), on copies of the blocks with the changes named. The rows of the first cut and the first drawn revision are kept from the earlier record. None of the copies is in the repository.

| Change | IM3 at the output |
| --- | --- |
| First cut | -17.2 dBc |
| First drawn revision (input 4.2/1.85, ratio 9.1, loads 32/8, well at half VSG) | -25.1 dBc, extracted |
| Trial: input 5.88/1.85 at ratio 9.1 | -29.9 dBc |
| Trial: the same, every vbp-mirrored PMOS twice as wide, loads 64/8 | -30.8 dBc, -44.3 dBc at tt |
| Trial: the same with node 1 at half impedance instead | -27.7 dBc |
| The mixer's DC sunk at the pins, input 8.4/1.85 | -26.3 dBc (doc/failure_receiver_pin_sink.md) |
| The same with half of the DC sunk at the pins | -25.5 dBc |
| Attempt 1: the nodes' 1 pF ballast capacitors returned to their load lines, a common-mode feed-forward, input 1.4 and 2 times | -20.7 and -10.4 dBc, with 30 to 70 mV of ripple at 100 kHz |
| Attempt 2: beta ratio 6.5, 8 and 9.1 at 1.4, 1.7 and 2 times the input width, receiver as before | best -31.5 dBc (2 times, ratio 9.1, but -33.9 dBc at tt); -30.3 (1.4 times, ratio 8); -29.6 (1.7 times, ratio 8, -44.1 dBc at tt), kept |
| Attempt 3: vcm 18 mV higher (replica's bottom resistor 15% longer), input 2 times | -30.4 dBc |
| Attempt 3: loads of W/L 16 (128/8), input 2 times | -30.7 dBc |
| Attempt 3: well at 0.6 of VSG, 1.7 times at ratio 8 | -28.9 dBc |
| Diagnostic only: ideal common-mode control of 2 MHz unity gain, input 2 times | -31.1 dBc, with the pins' sinks -32.8 dBc |
| This revision (1.7 times at ratio 8, node 1's folded sources on its CMFB line, no loss cell on node 2) | -28.1 dBc on the schematic, -28.3 dBc extracted |

The ideal common-mode control brings the ripple under 1 mV and IM3 only to -31 to -33 dBc, and larger margins (vcm, well bias, wider loads) win at most 1 dB. We read this as the sum of the loads' and sources' conductance over the swing, the cells' own distortion at slow and the ripple, none of which alone holds the 5 to 7 dB that are missing. The row stays in signoff/pending. The ways forward that we see are a trim that moves g by the degeneration instead of the current, and a faster CMFB loop with a linear sense, each a change of architecture that must be reviewed first.
