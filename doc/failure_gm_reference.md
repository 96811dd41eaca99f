# Load reference of the gm bench

## What failed

The gm bench set the cell's load gate (vcmfb) from a second cell whose outputs were tied to its own load gates. Those loads then sat at VDS = vcmfb, about 0.66 V, while the loads of the cell under test sat at vcm, about 0.2 V at slow, with the same gate voltage. The loads under test sank less than the sources gave, and the surplus (249 nA at slow, code 14) flowed through the sources that hold the outputs into the bias's own vcm node. The bench read vcm 20 mV above the filter's (0.2175 V against 0.1975 V at slow), so its load margin at slow (36 mV) was about 15 mV optimistic, and the headroom budget inherited the error.

## Cause

A load's current depends on its VDS as well as on its gate, and the kit's nfet_01v8 has a large output conductance below 0.3 V. A diode-connected reference therefore does not reproduce the node, where the CMFB loop sets the gate for loads whose drains sit at vcm.

## Fix

The reference cell now has its own bif_cmfb, which holds its outputs at vcm exactly as a node of the filter does, with 1 pF on each output and 20 pF on the load line in place of the node's ballast and load gates. The outputs of both cells and the input drive are held from a buffered copy of vcm, so no bench current reaches the bias. The bench prints the reference's common-mode error (reference_offset_mv, under 1 mV at every corner). The margins in doc/headroom.md are from this bench.
