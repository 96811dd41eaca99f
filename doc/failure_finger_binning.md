# Drawn pole 1 against its schematic

## What failed

The first extracted pole 1 in the full circuit moved the trim from code 7 to code 9 at tt and to the last code (15) at slow. The nodes bench showed node 1 at 1.67 pF against 1.49 pF for node 3, and the coupling on node 1 at 4.15 g against 4.00 g on nodes 2 and 3.

## Cause

- The node 1 lines of the drawn core reach 16 cell columns in two rows and both CMFB amplifiers. The first extraction gave about 300 fF on each side of node 1 (146 fF to vss and 85 fF to the other side), where the schematic had estimated 20 fF.
- The layout draws the 12 um current sources as two 6 um fingers and the 32 um loads as two 16 um fingers. The kit puts a 6 um pfet_01v8 in another model bin than a 12 um one, and two 6/2 fingers carry 8% more current than a 12/2 device mirrored from a 12/2 diode (9% at slow, from one operating point). The drawn cells ran at 8% more IB than the schematic cells of poles 2 and 3, and so 4% more g.

## Fix

- Every copy of the source (cells, bias diode, replicas) and of the load (cells, bias, receivers' folded sources) is now given nf=2 in the schematic, as drawn. LVS merges the fingers, and ngspice bins them as the layout does.
- The C1 halves are resized from the nodes bench with the extracted core, from 11.45 to 10.09 um square. The final floorplan carries 221 to 233 fF on each side of node 1. The nodes bench at tt (`signoff sim signoff/bitimage_filter.toml nodes --corner tt --samples 0`, this revision) gives C1 = 1.515 pF, C2 = 3.023 pF and C3 = 1.502 pF, and the three couplings at 4.00, 8.00 and 4.00 g.
