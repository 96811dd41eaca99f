# Common-mode loop of the first CMFB amplifier

## What failed

The first bif_cmfb compared outp and outn with vcm in two degenerated PMOS pairs and returned the vcm side's current through a diode-connected copy of the cell's load, whose gate was vctl. In the filter at tt the nodes settled at 0.70 V instead of vcm = 0.24 V while the tails were undersized, and once they matched, the cmfb bench gave a loop gain of only 1 dB at low frequency. With that gain every ratio error between the cells' current sources and their loads moved the node common mode by a large fraction of itself.

## Cause

A diode output makes the amplifier's gain from the node common mode to vctl about gm of the sense pairs over gm of the diode. The plant after vctl is the loads on the node, whose transconductance N gm_L is large but whose common-mode conductance N gds is large too at VDS near 0.24 V. The loop gain came out near gm_sense/gm_diode, which the degeneration held below one. Without the degeneration the same structure puts the vctl pole (gm of the diode over about 1 pF per load of gate capacitance) and the node's own pole within a factor of two of each other at a few MHz, with no phase margin.

## Fix

vctl is now a high-impedance node. The vcm side of both sense pairs sources current into it and an NMOS mirror of the outp and outn side sinks from it. The gate capacitance of every load on the line (20 to 40 pF) is then the loop's dominant pole, the node's pole (its output conductance over its capacitance) comes second, and no compensation capacitor is needed. The loop gain at low frequency is 70 to 80 dB, and the cmfb bench gives the phase margins in the datasheet.
