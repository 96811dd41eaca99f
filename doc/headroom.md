# Headroom budget

The unit cell stacks a PMOS current source, the input device and its NMOS load between the supplies, and the same node is the input of the next cells and the output of its own. The budget is tightest at slow (ss, 1.62 V, -40 C), where pfet_01v8 has a threshold of 1.14 V. We redid the plan's budget with the devices of this cut, from the gm bench at slow with the code slow's trim picks (code 14, IB = 4.1 uA), with the nodes at vcm plus and minus 0.10 V.

| Part | Plan | This cut, slow | This cut, tt |
| --- | --- | --- | --- |
| Current source VSD at rest (12/2, moderate inversion) | 0.08 V | 0.22 V (VDSAT 0.11 V) | 0.36 V (VDSAT 0.13 V) |
| Well forward bias on the input and triode devices | 0.35 V | 0.42 V | 0.37 V |
| Input VSG at rest | 1.17 V | 1.20 V | 1.11 V |
| vcm from the bias replica | 0.18 to 0.27 V window, middle | 0.218 V | 0.337 V |
| Least VDS - VDSAT of the sources at vcm + 0.10 V | | 9 mV | 156 mV |
| Least VDS - VDSAT of the loads at vcm - 0.10 V (32/8) | | 36 mV | 151 mV |
| Swing per side at the IM3 test | 0.10 V | 0.10 V at the output, 0.16 V at node 1 | 0.10 V at the output, 0.12 V at node 1 |
| Receiver pin, from the ac bench's operating point | at most 1.42 V | 1.35 V | 1.33 V |

Two things differ from the plan. The current source needs 0.11 V of VDSAT rather than 0.08 V, because a weak-inversion source of the same current is too large for its drain capacitance and its matching. And node 1 swings more than the output, because the loads' output conductance puts a loss of 0.25 g (tt) to 0.5 g (slow) on node 2, and the ladder then needs a larger voltage on node 1 to drive the same output (V1/V3 is about 1 + gd/g). At slow the two-tone test therefore takes node 1 about 60 mV past the window, and the im3 bench at slow misses its row (listed in signoff/pending).

At tt the window is wide: the nodes can move 0.15 V either way before a device leaves saturation.
