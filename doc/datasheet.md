# bitimage-filter datasheet

A complex Gm-C bandpass filter for the 2 MHz low-IF Bluetooth channel, fed by the mixer's folded-cascode currents and returning the I and Q channel voltages. The passband is the one in which Q lags I by 90 degrees, and the mixer's LO phase must follow that convention. The figures over the corners are in the README's results table, which names for each whether it comes from the schematic or from the extracted core. Pole 1 is drawn and every whole-filter figure below is taken with its extracted netlist, the other blocks from their schematics with estimated wire loads. Each figure names the run that made it, on this revision.

## Pins

| Pin | Direction | Function |
| --- | --- | --- |
| iip, iin | input | I channel current from the mixer's folded cascode, 20 uA DC net into each pin plus the signal |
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
| Source at each input pin | 20 uA DC delivered net into the pin, 200 kohm and 0.5 pF |
| Load at each output pin | 1 pF to ground |
| Input pin voltage | 1.37 V at tt (ac bench, pin_v), 1.13 to 1.39 V over the corners and crossings (operating points), where the mixer's output must still be saturated |
| Output common mode | vcm: 0.34 V at tt, 0.22 V at slow, 0.46 V at fast (gm bench) |
| Transimpedance | (v(oip) - v(oin)) / i, with i the mixed-mode input current (i(iip) - i(iin))/2 |
| Signal for 100 mV differential peak at the output | 1.06 uA mixed-mode at tt (im3 bench) |
| Supply current | 349 uA at 1.8 V, 27 C (idd bench, code 7) |

The mixer's DC current may move by 20% either way with little effect (`make mixer-current`, the ac bench at tt; the 20 uA column is from the sign-off run):

| Mixer current into each pin | 16 uA | 20 uA | 24 uA |
| --- | --- | --- | --- |
| Trim code | 8 | 8 | 8 |
| Centre frequency | 2.017 MHz | 2.013 MHz | 2.009 MHz |
| Peak transimpedance | 99.68 dBohm | 99.61 dBohm | 99.54 dBohm |
| Image rejection, 1.5 to 2.5 MHz | 46.0 dB | 45.9 dB | 45.8 dB |
| Node 1 common-mode offset from vcm | -1.34 mV | -1.11 mV | -0.91 mV |

The cells' input and triode devices sit in an n-well on vnw, forward biased by about half their VSG: 0.58 V at slow, 0.52 V at tt and 0.38 V at fast (gm bench, well_forward_v). The junctions then draw 0.02 uA in all at slow, 0.32 uA at tt, 0.98 uA at fast and 1.28 uA at ff, 1.62 V, 105 C with R and C high (operating points of the whole filter with the trimmed codes 14, 8, 2 and 13, schematic pole 1). This current comes from the cells' own sources, about 1% of IB at the hot crossing.

## Noise

The input-referred noise is the density of one input pair's mixed-mode current (i(iip) - i(iin))/2, half the difference of the currents into its p and n pins, with the I and Q pairs noisy and independent. It is the I output's noise at 2 MHz divided by sqrt(|Z_II|^2 + |Z_QI|^2), where Z_II and Z_QI are the transimpedances from the I pair and from the Q pair to the I output. The mixer's 200 kohm is noiseless in the bench, so the figure is the filter's own. The poly resistors of the bias do make noise in .noise (a lone res_high_po of the core's size gave exactly sqrt(4kTR)).

| Noise bench | tt (code 8) | slow (code 14) | fast (code 2) |
| --- | --- | --- | --- |
| Input-referred noise at 2 MHz | 6.49 pA/rtHz | 7.00 pA/rtHz | 6.26 pA/rtHz |
| Z_II, Z_QI | 47.8, 47.8 kohm | 32.6, 32.6 kohm | 59.2, 59.2 kohm |

The stretch goal of 5 pA/rtHz is missed at every corner.

## Trim

The code scales the cell current geometrically, IB = 0.40 I0 4^(code/15), so each step moves g by about 4.7% and the centre frequency by the same share. The trim is found by sweeping the 16 codes and taking the code whose peak lies nearest 2 MHz (meas/bench.py does this in every bench). The centre frequency is the peak-gain frequency, and on a flat or rippled top it is found from the highest point of the 5 kHz sweep. The ac bench picks codes 8, 14 and 2 at tt, slow and fast. doc/trim.png shows the centre frequency against the code at tt, and doc/crossings.md the codes at the crossings.

## Mismatch

doc/mismatch.md holds the statistics of the 30 fixed-seed samples at tt of the sign-off run (row irr_mismatch). The worst image rejection at 2 MHz is 43.6 dB against the 30 dB row. Over 1.5 to 2.5 MHz the least of the samples is 39.2 dB, so the 40 dB of the nominal row irr_band is not held by every sample. The node common-mode offsets from vcm have a sigma of 7 to 10 mV (8.4 mV over all six nodes) and reach 27 mV, which a node must also find room for in the headroom window at slow.

## Linearity

IM3 of two 100 mV tones at 1.95 and 2.05 MHz is -37.9 dBc at tt and -25.1 dBc at slow (ss, 1.62 V, -40 C), which misses the -35 dBc row (sign-off run). doc/headroom.md gives the cause and doc/im3_mismatch.md the spread over 10 mismatch samples at slow.

## Curves

doc/response.png is the transimpedance of the I output at tt for the signal and for the image, from `make plots` (the ac bench at tt). doc/layout_pole1.png is the drawn pole 1 core (`make layout-png`).

## Blocks

| Block | Figures | Note |
| --- | --- | --- |
| bif_gm | g 4.86 uS at IB 3.68 uA, phase 0.11 deg at 2 MHz, two-tone IM3 -60 dBc at tt (gm bench) | doc/gm_cell.md |
| bif_bias | I0 4.51 uA at tt, DAC range 3.9, steps 8.4 to 10.4% in IB | doc/bias.md |
| bif_cmfb | six loops, phase margin 61 to 88 deg over the corners and 53 to 90 deg over the crossings (cmfb bench) | doc/failure_cmfb_loop.md |
| bif_receiver | common-gate PMOS on each pin, 3.67 folded sources on I0 and one on the node 1 CMFB line | doc/failure_fixture_current.md |
| bif_pole1 | drawn core, 403.5 by 205.2 um (82,782 um2), DRC and LVS clean | doc/layout_pole1.md |

## Limitations

- IM3 at slow misses its row (doc/headroom.md).
- During the supply ramp the internal nodes rise towards vdd for a few microseconds, until the CMFB loops and their start-up followers take hold.
- The noise misses its stretch goal at every corner.
- Poles 2 and 3, the bias and the receivers are not drawn, so their wiring is an estimate.
