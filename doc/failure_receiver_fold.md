# Folded sources of the current receiver

## What failed

The first bif_receiver had four copies of the cell's load per side as its folded sources, all on the node 1 CMFB line, so that they would sink the mixer's 14 uA at the cells' current density. In the ac bench at tt, where the trim had picked code 14, node 1 sat at 0.10 V against a vcm of 0.24 V, and the filter's transimpedance fell to 73 dBohm.

## Cause

The folded sources then carried four times the cell current, which follows the trim code, while the mixer's current does not. At code 14 they tried to sink 26 uA against 14 uA. The CMFB amplifier had to pull vctl far from the cells' own bias to close the gap, ran out of gain, and left node 1 where the loads were in triode.

## Fix

Three of the four folded sources per side now sit on vbn, a copy of the cell's load carrying the core current I0 of the bias, which does not follow the code. Only the fourth is on the node 1 CMFB line, so the loop only takes up the difference between the mixer's current and 3 I0 (a few uA over the corners), shared with the six cells' loads on the node.

This arrangement was replaced in a later revision, when the cell current fell to a ninth of the mixer current and the fixed part had left node 1's loads 26% hot at slow: every folded source is now on the node 1 CMFB line (doc/failure_receiver_pin_sink.md).
