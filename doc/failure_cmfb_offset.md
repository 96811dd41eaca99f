# Offset of the CMFB amplifier under mismatch

## What failed

With the high-impedance CMFB amplifier in place, the first 30-sample mismatch run of the ac bench at tt gave an image rejection at 2 MHz between 16 and 52 dB, with four samples under 30 dB. In the worst sample one channel's node 1 sat 177 mV below vcm. An operating point of the sampled circuits gave a node common-mode offset with a sigma of 30 to 50 mV.

## Cause

The amplifier's output at rest is the difference of two currents, the one sourced by the vcm side of the sense pairs and the one the mirror sinks. Its input-referred offset is their mismatch divided by its transconductance. The transconductance must be small (0.1 to 0.2 uS), because the loads give the plant a gain of several hundred and the loop must stay slower than the node's own pole. With tails of 1.5/2 um at IB/8 and a 2/4 um mirror, the current mismatch was about 5% of 0.4 uA, or some 20 nA, against 0.2 uS.

## Fix

The tails are now 4.2/11.2 um at IB/16, the mirror 4/16 um and the sense devices 4.2/3.7 um, so that the branch currents are small and well matched. The degeneration is two 0.42/16 um devices in series, which keeps the transconductance low at the smaller current. A 30-sample operating point at tt then gives a common-mode offset sigma of 5 to 8 mV on the six nodes. The larger mirror adds a pole near 1 MHz, which the cmfb bench covers at every corner.
