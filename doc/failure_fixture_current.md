# Mixer current of the test fixture

## What failed

The datasheet gave the mixer's DC current as 20 uA into each input pin, but the fixture fed 20 uA into the pin with the mixer's 200 kohm output resistance returned to ground. The pin sits near 1.33 V, so 6.7 uA of the feed flowed into that resistor and only 13.3 uA reached the receiver. The receiver's folded sources had been sized on the 13.3 uA (three copies of the cell's load on vbn and one on the node 1 CMFB line).

## Cause

A resistor to ground is the right small-signal model of the mixer's output, but not of its DC. The DC current of a real folded-cascode output is set by its current source, and its output resistance carries no DC at the operating point.

## Fix

- The fixture states the mixer's current once (`.param imix = 20u`) and returns the 200 kohm to the pins' mean DC level, low-passed at 160 kHz, so 20 uA flows net into each pin at every corner and the resistor is still an AC ground over the band. A fixed return level would not serve, because the pin sits anywhere from 1.13 V (ff, 1.62 V, 105 C, R and C high) to 1.39 V over the corners.
- The folded sources are centred on the new current: 3.67 copies of the cell's load on vbn (three whole and one of 21.4 um) sink 20 uA less one cell current at tt, and the fifth copy stays on the node 1 CMFB line. At tt the node 1 load line then sits within 1 mV of those of nodes 2 and 3 in an operating point of the filter.
- `make mixer-current` runs the ac bench at tt with the mixer current 20% low and 20% high (16 and 24 uA).

The folded sources of the second point were later moved onto the node 1 CMFB line (doc/failure_receiver_pin_sink.md).
