# Pole 1 drawn without a common centroid

## What failed

The first drawn pole 1 passed DRC and LVS, but the I and Q halves of its core were not matched. A reading of the built GDS gave 138.4 um between the centroids of the I and Q terminations and main cells, 45.1 um between the two CMFB amplifiers, two-finger pairs drawn AABB, and signal-to-bias couplings that differed between the channels by up to 60 fF (vctl_i to vss against vctl_q to vss), with node 1 of I and Q 1.4% apart in wiring.

## Cause

The script placed each full-size I cell opposite its Q twin, which centres I and Q on opposite points, not on one. Its router laid the I and Q tracks and trunks in one order from one side, so the wiring of the two channels differed by construction.

## Fix

The core is drawn from floorplan tables (doc/layout_pole1.md): each matched group is a cross-quad about the array centre, the I half is the mirror image of the Q half about a central trunk channel, pairs are interleaved with coincident centroids and every track runs the full row width. The balance bench of signoff/bitimage_filter.toml gives 0 um of centroid offset in every group, 0.030% between node 1 of I and Q and 0.76 fF as the largest mirrored coupling difference (CI run of revision d15ce2f).
