# Loss on the integrating nodes

## What failed

With the unit cell at IB = 3.4 uA and its loads at W/L 32/8 um, the ac bench at tt gave a transimpedance of 91 to 95 dBohm against the 100 dBohm of the plan, and 93 dBohm at slow, under the 94 dBohm floor. The node admittance run showed a conductance on each node of 0.15 to 0.5 g beyond the cells that are meant to load it.

## Cause

The loads run at VDS of 0.20 to 0.34 V, between vcm and the bottom of the headroom window. There the kit's nfet_01v8 has an output conductance of 0.3 to 0.5 uS at 3.4 uA whatever its length (a 16/16 um device is no better than 8/8 um at one W/L), and up to ten loads share a node. The loss acts as extra termination on nodes 1 and 3 and as extra damping on node 2, which lowers the passband transimpedance and the selectivity.

## Fix

- The tenth-scale damping cell on node 2 is replaced by one with crossed inputs. The loads' own loss there (0.25 g at tt, 0.5 g at slow) exceeds the 0.1 g the damping cell was meant to add, and the crossed cell takes about 0.13 g of it away, which leaves 0.13 g at tt.
- Each termination is a unit cell less two tenth-scale cells with crossed inputs, which takes out about 0.27 g. The loads' loss takes its place, so the total termination is 0.9 to 1.0 g at tt and about 1.2 g at slow.
- vcm follows the middle of the headroom window, which puts the loads at 0.34 V at tt and lowers their loss there.
- The MIM capacitors are set from the node admittance run (bench nodes), because the devices add 0.4 to 0.7 pF to each node, which is 25 to 40% of its capacitance.

The figures that the ac bench gives after these changes are in the README.
