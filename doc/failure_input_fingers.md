# Input pair drawn in two fingers

## What failed

The wider unit cell (input 7.14/1.85 um, triode 1.93/4 um, beta ratio 8) was first given nf=2 on its input pair, because the layout drew PMOS fingers of at most 6 um in the well band. The gm bench then gave a cell IM3 of -47.7 dBc at tt and -48.0 dBc at slow, a flatness of g of 5.8%, and a phase of g of 0.23 degrees at tt and 0.26 degrees at slow, over the 0.2 degree budget. The same cell with a single 7.14 um finger gave -58.8 and -67.0 dBc, 1.9% and 0.07 to 0.09 degrees (`signoff sim signoff/bitimage_filter.toml gm --corner tt,slow --schematic --samples 0` on the two netlists).

## Cause

The kit bins pfet_01v8 by width. A 3.57 um finger falls in another bin than a 7.14 um device, with other threshold, mobility and capacitance terms, and the triode degeneration is balanced against the input device only in the bin it was sized in.

## Fix

The input pair is one finger of 7.14 um, in the schematic and in the layout. The layout's widest finger in the well band is raised from 6 to 7.2 um. The bias replicas of the input device are single fingers of the same size.
