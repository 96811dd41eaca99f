# Headroom budget

The unit cell stacks a PMOS current source, the input device and its NMOS load between the supplies, and the same node is the input of the next cells and the output of its own. The budget is tightest at slow (ss, 1.62 V, -40 C), where pfet_01v8 has a threshold of 1.14 V. We redid the plan's budget with the devices of this cut at the code each corner's trim picks (code 14 at slow, IB = 4.1 uA). The forward bias, vcm and the margins with the nodes at vcm plus and minus 0.10 V are from the gm bench. The rest-point VSD, VSG and pin voltage are from an operating point of the ac bench's deck.

| Part | Plan | This cut, slow | This cut, tt |
| --- | --- | --- | --- |
| Current source VSD at rest (12/2, moderate inversion) | 0.08 V | 0.21 V (VDSAT 0.12 V) | 0.36 V (VDSAT 0.13 V) |
| Well forward bias on the input and triode devices | 0.35 V | 0.42 V | 0.37 V |
| Input VSG at rest | 1.17 V | 1.21 V | 1.11 V |
| vcm from the bias replica | 0.18 to 0.27 V window, middle | 0.218 V | 0.337 V |
| Least VDS - VDSAT of the sources at vcm + 0.10 V | | 9 mV | 156 mV |
| Least VDS - VDSAT of the loads at vcm - 0.10 V (32/8) | | 36 mV | 151 mV |
| Swing per side at the IM3 test | 0.10 V | 0.10 V at the output, 0.14 V at node 1 | 0.10 V at the output, 0.11 V at node 1 |
| Receiver pin at rest | at most 1.42 V | 1.34 V | 1.33 V |

Three things differ from the plan, and together they make the im3 bench at slow miss its row (listed in signoff/pending).

- The current source needs 0.12 V of VDSAT rather than 0.08 V, because a weak-inversion source of the same current is too large for its drain capacitance and its matching.
- Node 1 swings more than the output, because the loads' output conductance leaves a loss of 0.13 g (tt) to 0.37 g (slow) on node 2 after its trim cell, and the ladder then needs a larger voltage on node 1 to drive the same output (V1/V3 is about 1 + gd/g, 1.13 at tt and 1.42 at slow from an ac run of the ac bench's deck).
- Near the bottom of the window the loads' output conductance rises steeply, so the two-tone peaks draw a rectified common-mode current. In the im3 bench at slow the node common modes ripple by 30 to 50 mV either way, which the CMFB loops (unity gain near 0.14 MHz at slow) do not remove, and which takes the remaining headroom.

Cutting the node 2 loss from 0.5 g to 0.37 g at slow, which lowered node 1's swing by 10%, left IM3 at slow where it was (-17.2 dBc against -17.3 dBc), so the third point dominates there.

At tt the window is wide: the nodes can move 0.15 V either way before a device leaves saturation.
