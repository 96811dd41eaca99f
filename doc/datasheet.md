# bitimage-filter datasheet

A complex Gm-C bandpass filter for the 2 MHz low-IF Bluetooth channel, fed by the mixer's folded-cascode currents and returning the I and Q channel voltages. The passband is the one in which Q lags I by 90 degrees, and the mixer's LO phase must follow that convention. The row figures over the corners are in the README's results table. This sheet gives what is needed to integrate the block. Every figure here is from the schematic (no block is drawn yet) and from the run named beside it.

## Pins

| Pin | Direction | Function |
| --- | --- | --- |
| iip, iin | input | I channel current from the mixer's folded cascode, 20 uA DC into each pin plus the signal |
| iqp, iqn | input | Q channel current, as for I |
| oip, oin | output | I channel differential voltage, common mode at vcm |
| oqp, oqn | output | Q channel differential voltage |
| trim3 .. trim0 | input | Trim code, digital levels (0 or vdd). Code 7 is the typical code |
| vdd, vss | supply | 1.62 to 1.98 V |

## Operating conditions

| Quantity | Value |
| --- | --- |
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 105 C |
| Source at each input pin | 20 uA DC, 200 kohm and 0.5 pF to ground |
| Load at each output pin | 1 pF to ground |
| Input pin voltage | 1.33 V at tt, 1.34 V at slow (ac bench operating point), where the mixer's output must still be saturated |
| Output common mode | vcm: 0.33 V at tt, 0.22 V at slow, 0.46 V at fast (gm bench) |
| Transimpedance | (v(oip) - v(oin)) / i, with i the mixed-mode input current (i(iip) - i(iin))/2 |
| Signal for 100 mV differential peak at the output | 0.99 uA mixed-mode at tt (im3 bench) |
| Time from the start of a 5 us supply ramp to every node common mode within 2 mV of vcm | 20 us at tt, 25 us at slow, 15 us at fast (bench powerup) |

## Trim

The code scales the cell current geometrically, IB = 0.40 I0 4^(code/15), so each step moves g by about 4.7% and the centre frequency by the same share. The trim is found by sweeping the 16 codes and taking the code whose peak lies nearest 2 MHz (meas/bench.py does this in every bench). The ac bench picks codes 7, 14 and 2 at tt, slow and fast. doc/trim.png shows the centre frequency against the code at tt.

## Curves

doc/response.png is the transimpedance of the I output at tt for the signal and for the image, from `make plots` (the ac bench at tt, code 7).

## Node admittances

The nodes bench injects a differential current into each of the six nodes in turn, with the receivers and the source impedance in place, and inverts the 6 x 6 impedance matrix at 2 MHz (`signoff sim signoff/bitimage_filter.toml nodes --corner CORNER --samples 0`, no row). The MIM capacitors are sized from it.

| Figure | tt (code 7) | slow (code 14) | fast (code 2) |
| --- | --- | --- | --- |
| g, mixed-mode | 4.71 uS | 5.93 uS | 4.18 uS |
| Phase of g at 2 MHz | 0.11 deg | 0.20 deg | 0.08 deg |
| C1, C2, C3 (differential) | 1.50, 3.00, 1.50 pF | 1.98, 3.67, 1.81 pF | 1.29, 2.63, 1.36 pF |
| Node 1, 2, 3 conductance over g | 0.99, 0.13, 0.90 | 1.20, 0.37, 1.05 | 0.95, 0.08, 0.88 |
| Coupling conductances over g | 4, 8, 4 | 4, 8, 4 | 4, 8, 4 |

The capacitance ratio holds at tt by design. At slow node 1 is 9% heavier than node 3 and at fast 5% lighter, because node 1's 1 pF ballast is MIM and follows the cap corner while node 3's 1 pF load does not.

## Blocks

| Block | Figures | Note |
| --- | --- | --- |
| bif_gm | g 4.71 uS at IB 3.36 uA, phase 0.09 deg at 2 MHz, two-tone IM3 -58 dBc at tt | doc/gm_cell.md |
| bif_bias | I0 4.51 uA at tt, DAC range 3.9, steps 8.4 to 10.4% in IB | doc/bias.md |
| bif_cmfb | six loops, phase margin 51 to 84 deg over the corners, loop gain 70 to 80 dB | doc/failure_cmfb_loop.md |
| bif_receiver | common-gate PMOS on each pin, three folded sources on I0 and one on the node 1 CMFB line | doc/failure_receiver_fold.md |

## Limitations

- IM3 at slow misses its row (README). Node 1 swings 1.42 times the output there, and the loads near the bottom of the headroom window turn the two-tone peaks into a common-mode ripple of 30 to 50 mV (doc/headroom.md).
- During the supply ramp the internal nodes rise towards vdd for a few microseconds, until the CMFB loops and their start-up followers take hold.
- The noise figure at slow (5.03 pA/rtHz) is just over the stretch goal of 5 pA/rtHz.
- The crossings of the supply and temperature ranges have not been run.
- The noise bench has not been checked for the bias's res_high_po resistors making noise in .noise, so their share of the figure is unverified.
