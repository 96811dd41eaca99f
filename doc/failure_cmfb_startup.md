# Slow power-up of the common-mode loops

## What failed

After the CMFB amplifier was given small, well-matched tail currents, the im3 bench at tt failed its own tone check. Its drive had to rise to 2.7 uA for 100 mV, against 1.0 uA from the small-signal transimpedance, and the measurement window (20 to 40 us after the start of the supply ramp) held no steady filter. A run of the same deck without the tones showed node 2's common mode at 1.76 V at 20 us and settled only at 40 us.

## Cause

At power-up the cells' current sources come up with vbp, while vctl starts at 0 V, so every node rises towards vdd with nothing to sink its current. The amplifier can then lift vctl only with its own branch current, 0.4 uA into 20 to 40 pF of load gates, about 0.02 V/us, so the loads took some 30 us to take hold.

## Fix

Two small NMOS followers in each amplifier, from vdd to vctl with their gates on outp and outn, lift vctl while a node is far above it and are cut off (VGS below zero) once the node is back in its window. With the followers, the powerup bench (5 us ramp, code 7) shows the worst node within 2 mV of its final level 25 to 30 us after the start of the ramp at tt, 30 to 60 us at slow and 20 to 25 us at fast, on revision c6dc9c0. The transient benches measure over the last 20 us (im3) or 10 us (tran) of a 50 us run, and the test mixer's current follows the supply and falls off within 50 mV of vdd, as a PMOS output would.
