# Wire loads of nodes 2 and 3

## What failed

Poles 2 and 3 are not drawn, and their schematics carried 30 fF (node 2) and 20 fF (node 3) of estimated wiring on each side. The extraction of the drawn pole 1 gives 377 to 379 fF on each side of node 1 for the same kind of wiring (`signoff extract signoff/bif_pole1.toml` on the common-centroid core), so nodes 2 and 3 were about 200 fF short of what a drawn pole would carry, and C1 = C3 = C2/2 held only on paper.

## Cause

The estimates were set before any pole was drawn and were not revised when the extraction of pole 1 came in. The node tracks run the full width of the rows, so the wiring grows with the number of unit columns that a node spans, not with the number of cells it reaches.

## Fix

The estimates are scaled from node 1's extracted wiring per unit column (23.6 fF a side): 378 fF a side for node 3 (16 columns, as node 1) and 425 fF for node 2 (18 columns), split as on node 1 between the other side of the node and vss. C2 and C3 are resized from the nodes bench (halves of 18.98 and 8.30 um square), which gives C1 = 1.538 pF, C2 = 3.076 pF and C3 = 1.537 pF at tt (`signoff sim signoff/bitimage_filter.toml nodes --corner tt --samples 0` on the circuit of revision d15ce2f).
