# Mixer current sunk at the input pins

## What failed

We moved the receiver's fixed folded sources from node 1 to the input pins, so that the pins would sink the mixer's DC current and node 1 would keep only its CMFB-set folded source. With the wider unit cell (input 8.4/1.85 um) the im3 bench at slow gave -26.3 dBc, against -31.5 dBc for the same cell with the folded sources left on node 1. With half of the DC sunk at the pins it gave -25.5 dBc. Each run was `signoff sim signoff/bitimage_filter.toml im3 --corner slow --schematic --samples 0` on a copy of the blocks.

## Cause

A sink at the pin takes its current out of the common-gate device, which then carries only the rest of the mixer's 20 uA (4 to 11 uA). Its input resistance, about n UT / I, then swings with the two-tone signal current (2.7 uA peak per pin at slow). The even-order part of that swing is a common-mode current on node 1 at the 100 kHz beat, and node 1's common-mode ripple rose from 9.5 to 15.8 mV. The CMFB loops cross unity near 0.1 MHz, so they leave the ripple in place, and the loads' output conductance turns it into IM3. With an ideal common-mode control of 2 MHz unity gain in place of the amplifiers (a diagnostic copy only), the ripple fell below 1 mV and the two arrangements gave -31 to -33 dBc alike.

The fixed sinks on vbn were wrong for another reason. They follow the core current I0, which falls by a third at slow, while the mixer's current does not, so the node 1 CMFB line took up the difference and node 1's loads ran 26% above IB at slow (operating point at code 13).

## Fix

The common-gate device keeps the whole mixer current. Every folded source of node 1 is on the node 1 CMFB line: 6.75 times the cell's load in W/L, which sink 20 uA at tt (at 6 um length since the passband tilt of doc/failure_passband_tilt.md). Those copies follow the cell current, which the trim holds within about 15% over the corners, so node 1's loads now carry IB to within 5% at slow. The vbn line and its bias branch are gone.
