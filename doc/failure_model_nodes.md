# Model nodes fitted to the filter

## What failed

The model's rows could not fail for a wrong block figure. Each node's capacitance and loss were the transistor filter's own nodes-deck diagonal at 2 MHz less what the model's cells and MIM capacitors put there, so the MIM capacitance, the cells' gout and cin cancelled. A review reported that with c_mim fixed at 100 fF the model rows were unchanged (0.138 / 0.209 / 1.571 %); that run was not repeated here. The gain row compared the peak alone, so at fast the model could be 1.77 dB off at 2.5 MHz and still meet it.

## Cause

A residual per node absorbs every error of the blocks that sit on that node. The model then agrees with the filter by construction at 2 MHz, and only the couplings and the shape over the band are left to compare.

## Fix

Every element of a node comes from its own block figure (doc/model.md): the unit cell from the gm deck, the tenth-scale cell, the CMFB amplifier's sense inputs, the receiver's outputs and the MIM capacitors from benches/model_blocks.sp, the wires from the sections' netlists, and the loads from the fixture. The nodes deck is no longer read. The gain row is the largest difference over 1.5 to 2.5 MHz. tests/test_model.py shows that a 10% larger MIM figure lowers the model's centre frequency by 3.5%, and the planted fault model_c2_read is caught by row model_gain at every corner.

The first run of the model built this way showed that the block decks biased the well unlike the filter (doc/failure_gm_well_bias.md).
