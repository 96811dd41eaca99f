# Bias generator bif_bias

bif_bias sets the current of every unit cell and the bias voltages that the cells, the CMFB amplifiers and the receivers need. A PMOS beta multiplier makes the reference current I0, a 4-bit geometric DAC scales it to the cell current IB, and diode-connected copies of the cell's own devices turn IB into vbp. A replica of one cell side at rest gives vcm and vnw, and a unity-gain follower copies vcm onto vgc.

| Port | Function |
| --- | --- |
| trim3 .. trim0 | Trim code, digital levels (0 or vdd), typical code 7 |
| vbp | Gate of a diode-connected copy of the cell's current source (24/2) carrying IB, referred to vdd |
| vnw | n-well of the cells' input and triode devices, half the input VSG below the source node |
| vcm | Common-mode reference of the CMFB amplifiers, midway in the cell's headroom window |
| vgc | Gate of the receivers' common-gate devices, a buffered copy of vcm |
| vdd, vss | Supply |

## Core and start-up

The core is a beta multiplier of pfet_01v8 near the input pair's length (1.75 um). A 5.2/1.75 diode faces four such devices in parallel, whose sources share an n-well on the resistor node, and a res_high_po of 0.35 by 25.8 um sets I0 to 4.54 uA at tt. The NMOS mirror below is 2 by 2/10 on each side. The core fixes the gm of a device like its own to a constant over R. The wider input pair of this revision runs at about a third of the core's current density, so the cell's g follows 1/R only in part, and the trim covers the rest with the capacitor and the process (codes 3 to 13 over the corners and crossings).

With no current, nb is low. A 0.42/20 PMOS then pulls st up and a 1/1 NMOS drags gp down until the core conducts, after which the sense device on nb holds st near 0 V. The pull-up draws 0.54 uA at tt (0.84 uA at fast) all the time.

## Trim DAC

Four cascaded mirrors scale I0, stage k by 1 (trimk low) or by r^(2^k) (trimk high), with r = 4^(1/15), in the order 3, 2, 1, 0 from the core. IB = 0.26 I0 4^(code/15), since the diode that the last stage feeds is 97/8 against the 64/8 of the copies that mirror it.

| Stage | Type | Devices (W/L in um) | Nominal ratio | Design ratio |
| --- | --- | --- | --- | --- |
| 3 | NMOS from the core | base 2/20, extra 2/18 | 2.095 | 2.111 |
| 2 | PMOS | diode 2 x 8/10, base 2 x 8/16, extra 8/17.9 | 1.447 | 1.447 |
| 1 | NMOS | diode 2 x 2/8.2, base 2 x 2/8.2, extra 2/20 | 1.203 | 1.205 |
| 0 | PMOS | diode 2 x 8/9, base 5 x 8/9, extra 8/18.6 | 1.097, on a fixed gain of 2.5 | 1.097 |

Within a stage every device has the same width, and the ratios come from device counts and from lengths inside the one model bin of 8 to 20 um. The kit moves the threshold of narrow devices by a different amount at each corner, so a narrow extra device gives a ratio that changes with the corner. The NMOS stages switch their extra device with an NMOS in the drain (1/0.5). The PMOS stages switch it with a PMOS in the source (8/0.5) from an inverted bit, because an NMOS in the drain near 0.8 V does not turn on at slow. The design-failure note "Trim DAC ratios" has the first cut and what went wrong with it.

## Cell bias lines

The last DAC stage feeds a diode-connected load device of 97/8, 1.52 times as wide as the cell's load (64/8). A copy of the load on that node sinks IB from a diode-connected copy of the cell's current source (24/2), which gives vbp. The wider diode sets the DAC's base: with the wider cell of this revision the same g needs less current, and without it tt trimmed to code 5 and fast to code 0. vbp carries no MIM capacitor, since the gates of the cells' current sources and the CMFB tails already put over 10 pF between vbp and vdd.

The receivers' folded sources take their gate from the node 1 CMFB lines, not from the bias (doc/failure_receiver_pin_sink.md).

## Headroom replica, vcm and vnw

A copy of the current source (on vbp), a copy of the input device wired as a diode, and a copy of the load (on the IB diode) are stacked. The input's gate and drain are both at vcm, as in a cell at rest. A res_high_po of 161 um across the current source and one of 146 um across the load split what is left of the supply, so the source's VSD - VDSAT and the load's VDS - VDSAT come out nearly equal. The bottom resistor is 10% shorter because the source's VDSAT is larger than the load's. This puts vcm in the middle of the window from VDSAT,n + 0.10 V to vdd - VDSAT,p - VSG - 0.10 V, and it follows the trim code because the stack carries IB.

A second copy of the same stack gives vnw. A divider of two 268.75 um resistors across its input diode puts vnw half of the input's VSG below the source node, 0.58 V of forward bias at slow, where the headroom is needed. Hot, the junctions of the cells' wells leak, and their current flows back through the lower resistor, which holds the forward bias near 0.38 V at fast. That current lands on the second copy's drain node, so it does not move vcm. When the divider hung on the first copy, it lifted vcm by 90 mV at fast and cut node 3's common-mode margin to 45 degrees. The first copy carries a 537.5 um resistor from its source node to vcm, so that both stacks carry the same current. The wells return 0.21 uA in all at tt and 0.89 uA at fast (ac bench, well_ua, sign-off run), and 0.79 to 1.20 uA at the 105 C crossings; at -40 C the divider's own imbalance (-0.01 to -0.02 uA) is all that the figure shows. A 1 pF MIM capacitor holds vcm.

vgc is a five-transistor follower of vcm (PMOS pair 2/1, tail 2/4 on vbp, NMOS mirror 1/8) with a 1 pF MIM capacitor at its output. It draws about 0.3 uA.

## Results

All figures are from the schematic of the bias, in the whole filter with pole 1 extracted, on revision 52b71f5. Bench startup runs the whole filter (top, fixture and all) at code 7 and ramps the supply from 0 V in 1 us and then, from a dead circuit again, in 1 ms. It prints the core diode's current at the end of each ramp and 20 us of settling, and the row takes the lesser (`signoff run`, row startup).

| Figure | tt | slow | fast |
| --- | --- | --- | --- |
| iref_ua, least of the two ramps (row: at least 1 uA, sign-off run) | 4.51 uA | 3.10 uA | 6.44 uA |

Bench dac reads IB from one cell's current source at each of the 16 codes in the whole circuit (`signoff sim signoff/bitimage_filter.toml dac --corner tt,slow,fast --samples 0`, no row).

| Figure (bench dac) | tt | slow | fast |
| --- | --- | --- | --- |
| IB at code 0 | 1.19 uA | 0.76 uA | 1.78 uA |
| IB at code 7 | 2.25 uA | 1.44 uA | 3.33 uA |
| IB at code 15 | 4.64 uA | 3.00 uA | 6.83 uA |
| IB code 15 over code 0 (4.0 nominal) | 3.89 | 3.98 | 3.84 |
| Least and largest step | 8.4 and 10.1 % | 8.5 and 10.4 % | 8.4 and 9.8 % |

Every step is positive at every corner, so the DAC is monotonic, and a step of 8.3 to 10.5% in IB is 4.1 to 5.1% in g. The trim of the whole filter picks codes 7, 13 and 3 at tt, slow and fast (ac bench, sign-off run) and codes 4 to 13 at the ten crossings (doc/crossings.md), so every one has at least two codes in hand at each end.

With the start-up kick device's gate tied to vss, the first cut's start-up bench gave I0 = 1.1e-5 uA after both ramps at tt, so the start-up circuit is what brings the core up.

## Open points

- The supply current of the bias alone was measured on the first cut, before the cells were doubled, and has not been measured again.
- The startup and dac benches have been run at the crossings of the supply and temperature ranges (doc/crossings.md). Supply rejection and the vgc follower's loop gain have not been run.
- vgc follows vcm, so the receiver pins sit at vgc plus the common-gate device's VSG, 1.40 V at tt in the ac bench's operating point (pin_v) and 1.15 to 1.44 V over the corners and the crossings at 1.62 V (1.58 V at ss, 1.98 V, -40 C). The mixer's output must stay saturated there.
