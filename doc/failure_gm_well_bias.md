# Well bias of the block decks

## What failed

The gm deck and benches/model_blocks.sp held one or a few cells on vnw, while the filter holds 44 unit cells, 8 tenth-scale cells and 6 CMFB amplifiers there. At fast (code 3) the cell's wells were forward biased by 0.350 V in the gm deck against 0.274 V in the filter, and the deck's g was 1.6% above that of the filter's cells. The model took that g, so its coupling terms were 2.6% too strong at fast and its centre frequency 1.6% high.

## Cause

vnw comes from a high-ohmic divider in the bias (two res_high_po of 268 um each). Every cell's forward-biased source junctions return current into it, which lifts vnw and lowers the forward bias. Hot, that current is large enough to move vnw by about 0.1 V, and the input devices' threshold follows the forward bias.

## Fix

benches/well_load.sp holds one device for each kind of device of the cells that a deck leaves out (source, input and triode of the unit and tenth-scale cells, tail, sense, degeneration and mirror of the CMFB amplifier), its width, fingers and junctions scaled by their count, all at rest. The finger width stays that of ip/, so each device stays in its model bin. Both block decks include it with the counts that, with their own cells, make up the filter's. tests/test_well_load.py checks the scaling against ip/ and the counts against the pole sections.

In exploratory runs of the gm deck at fast, code 3, the filter's other cells as separate instances (42 unit cells, 8 tenth-scale cells, 5 CMFB amplifiers) gave the same forward bias to 0.2 mV and g to 0.01%, but took the deck from 12 s to 3 minutes, since its two-tone transient then solves every device at each step. The scaled devices take it to 16 s. ngspice's m on a subcircuit instance left the kit's devices inside unscaled, so it could not be used.

With the well load the gm deck gives a forward bias of 0.448 V at tt and 0.274 V at fast at the trimmed codes, against 0.448 and 0.275 V in operating points of the whole filter (doc/model.md).
