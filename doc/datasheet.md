# bitimage-filter datasheet

bitimage-filter is a complex Gm-C bandpass filter for the 2 MHz low-IF Bluetooth channel. It takes the mixer's folded-cascode currents directly and returns the I and Q channel voltages, with the image at -2 MHz rejected by at least 40 dB. The passband is the one in which Q lags I by 90 degrees, and the mixer's LO phase must follow that convention. A 4-bit trim register (bif_trim), delivered with the filter as synthesisable RTL, holds the trim code.

Every figure names its source and the run that made it:

- extracted: the whole filter in ngspice with pole 1 drawn and extracted (Magic, capacitance only), the other blocks from their schematics with junction areas and estimated wire loads;
- schematic: a block or the whole filter from its schematic alone;
- model: the Verilog-A model of doc/model.md, with its parameters from block runs at the same corner and code;
- RTL and flow: Icarus, and the stock OpenROAD flow on sky130hd.

"Sign-off run" is `signoff run signoff/bitimage_filter.toml` on this revision, as CI runs it (README). Every bench that depends on the trim code first sweeps the 16 codes and takes the code whose peak lies nearest 2 MHz.

## Pins

| Pin | Direction | Function |
| --- | --- | --- |
| iip, iin | input | I channel current from the mixer's folded cascode, 20 uA DC net into each pin plus the signal |
| iqp, iqn | input | Q channel current, as for I |
| oip, oin | output | I channel differential voltage, common mode at vcm |
| oqp, oqn | output | Q channel differential voltage |
| trim3 .. trim0 | input | Trim code from bif_trim's trim[3:0], digital levels (0 or vdd). Code 7 is the typical code |
| vdd, vss | supply | 1.62 to 1.98 V |

### Trim register bif_trim

| Port | Direction | Function |
| --- | --- | --- |
| clk | input | Register bus clock, constrained at 50 MHz |
| rst_n | input | Asynchronous reset, active low. The register resets to code 7 |
| we | input | Write enable, sampled on the rising edge of clk |
| wdata[3:0] | input | Code to write |
| trim[3:0] | output | To trim3 .. trim0 of the filter |

## Operating conditions

| Quantity | Value | Source |
| --- | --- | --- |
| Supply | 1.62 to 1.98 V | specification |
| Temperature | -40 to 105 C | specification |
| Source at each input pin | 20 uA DC delivered net into the pin, 200 kohm and 0.5 pF | bench fixture |
| Load at each output pin | 1 pF to ground | bench fixture |
| Input pin voltage | 1.37 V at tt (pin_v), 1.13 to 1.39 V over the corners and crossings, where the mixer's output must still be saturated | extracted, sign-off run; schematic, `make crossings` |
| Output common mode | vcm: 0.34 V at tt, 0.22 V at slow, 0.46 V at fast | schematic, gm bench of the sign-off run |
| Transimpedance | (v(oip) - v(oin)) / i, with i the mixed-mode input current (i(iip) - i(iin))/2 | definition |
| Signal for 100 mV differential peak at the output | 1.06 uA mixed-mode at tt | extracted, im3 bench |
| Supply current | 349 uA at 1.8 V, 27 C, code 7 | extracted, idd bench of the sign-off run |

The corners of the sign-off are tt (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -40 C, R and C high) and fast (ff, 1.98 V, 105 C, R and C low).

## Figures over the corners

From the sign-off run, extracted, after trim. The margin is the distance to the nearer limit, negative where the row is missed.

| Row | Limit | tt | slow | fast | Least margin |
| --- | --- | --- | --- | --- | --- |
| Centre frequency (fc) | 1.9 to 2.1 MHz | 2.013 | 1.975 | 1.976 | 75 kHz |
| Image rejection, 1.5 to 2.5 MHz (irr_band) | at least 40 dB | 45.9 | 44.4 | 47.9 | 4.4 dB |
| Gain at 2 MHz less gain at 3 MHz (att_3m) | at least 12 dB | 15.6 | 15.7 | 18.6 | 3.6 dB |
| Peak transimpedance (main_gain) | 94 to 106 dBohm | 99.6 | 96.3 | 101.5 | 2.3 dB |
| IM3, two 100 mV tones at 1.95 and 2.05 MHz (im3) | at most -35 dBc | -37.9 | -25.1 | | -9.9 dB (missed at slow) |
| Supply current, code 7 (idd) | at most 450 uA | 349 | | | 101 uA |
| Image rejection of a 2 MHz tone after power-up, trim register in the run (main_tt) | at least 30 dB | 53.2 | | | 23.2 dB |
| Worst phase margin of the six CMFB loops (cmfb_pm) | at least 45 deg | 70.9 | 85.9 | 61.1 | 16.1 deg |
| Bias current after a fast and a slow supply ramp (startup) | at least 1 uA | 4.51 | 3.10 | 6.44 | 2.10 uA |
| Model against transistors, centre frequency (model_fc) | at most 3 % | 0.14 | 0.21 | 1.57 | 1.43 % |
| Model against transistors, passband gain (model_gain) | at most 0.5 dB | 0.045 | 0.035 | 0.14 | 0.36 dB |
| Input-referred noise at 2 MHz (noise_stretch, stretch) | at most 5 pA/rtHz | 6.49 | 7.00 | 6.26 | -1.26 pA/rtHz (missed) |
| Trim code picked | | 8 | 14 | 2 | |

| Row | Limit | Figure | Source |
| --- | --- | --- | --- |
| Image rejection at 2 MHz, worst of 30 mismatch samples at tt (irr_mismatch) | at least 30 dB | 43.6 dB | extracted, sign-off run |
| The same against the stretch goal (irr_mismatch_stretch) | at least 36 dB | 43.6 dB | extracted, sign-off run |
| Failed checks of the register's testbench (logic_bench) | 0 | 0 of 13,625 | RTL, sign-off run |
| Unknown outputs after reset (logic_reset) | 0 | 0 | RTL, sign-off run |
| Worst setup or hold slack, slow and fast, 5% derate (flow_slack) | at least 0 ns | 0.141 ns | flow, sign-off run |
| Routing violations (flow_violations) | 0 | 0 | flow, sign-off run |

IM3 at slow misses its row after three recorded attempts (doc/headroom.md), and the noise misses its stretch goal at every corner. Both stand in signoff/pending or as stretch rows.

doc/response.png shows the signal and image transimpedance of the I output at the three corners, and doc/rejection.png the image rejection over the channel (`make plots`, extracted).

## Crossings

`make crossings` runs the blocks' shortest benches and the ac bench at six crossings of the specification's ranges (doc/crossings.md, schematic, revision c57497e-dirty). Every row that those runs measure is met at all six but one. At ff, 1.62 V, 105 C with R and C high the trim reaches its last code and the peak transimpedance is 92.3 dBohm against 94 dBohm. That case is listed in signoff/pending. The least margins over the crossings are 41.3 dB of image rejection (ff, 1.62 V, 105 C, R and C high), 13.8 dB of attenuation at 3 MHz (ss, 1.62 V, -40 C, R and C low), 52.8 degrees of CMFB phase margin and 3.2 uA of start-up current (both at ss, 1.98 V, -40 C, R and C high).

## Mixer current

The mixer's DC current may move by 20% either way with little effect (`make mixer-current`, extracted, ac bench at tt; the 20 uA column is from the sign-off run):

| Mixer current into each pin | 16 uA | 20 uA | 24 uA |
| --- | --- | --- | --- |
| Trim code | 8 | 8 | 8 |
| Centre frequency | 2.017 MHz | 2.013 MHz | 2.009 MHz |
| Peak transimpedance | 99.68 dBohm | 99.61 dBohm | 99.54 dBohm |
| Image rejection, 1.5 to 2.5 MHz | 46.0 dB | 45.9 dB | 45.8 dB |
| Node 1 common-mode offset from vcm | -1.34 mV | -1.11 mV | -0.91 mV |

## Well bias

The cells' input and triode devices sit in an n-well on vnw, forward biased by about half their VSG: 0.58 V at slow, 0.52 V at tt and 0.38 V at fast (schematic, gm bench, well_forward_v). The junctions then draw 0.02 uA in all at slow, 0.32 uA at tt, 0.98 uA at fast and 1.28 uA at ff, 1.62 V, 105 C with R and C high (schematic, operating points of the whole filter with the trimmed codes 14, 8, 2 and 13). This current comes from the cells' own sources, about 1% of IB at the hot crossing.

## Mismatch

From the 30 fixed-seed samples at tt of the sign-off run (extracted, doc/mismatch.md), the worst image rejection at 2 MHz is 43.6 dB against the 30 dB row. Over 1.5 to 2.5 MHz the least of the samples is 39.2 dB, so the 40 dB of the nominal row irr_band is not held by every sample. The node common-mode offsets from vcm have a sigma of 8.4 mV over all six nodes and reach 27 mV.

The model gives the distribution over 1000 fixed-seed samples at tt (`make model-mismatch`, doc/model_mismatch.md, histogram in doc/model_mismatch.png). The spread of the blocks comes from 30 samples of four cells and four MIM capacitors (schematic): 0.90% in g and 0.048% for a C1 half.

| Model, 1000 samples at tt | Mean | Sigma | Worst | At least 30 / 36 / 40 dB |
| --- | --- | --- | --- | --- |
| Image rejection at 2 MHz | 49.5 dB | 1.94 dB | 42.6 dB | 100 / 100 / 100 % |
| Least image rejection, 1.5 to 2.5 MHz | 44.0 dB | 1.26 dB | 38.2 dB | 100 / 100 / 99.5 % |

An I/Q error at the filter's input adds its own image. With 1% of gain error the model gives 45.4 dB at 2 MHz, with 1 degree of phase error 39.2 dB, and with both 38.4 dB, against 46.0, 41.2 and 40.0 dB from 20 log(2/e) (doc/model_mismatch.md).

## Noise

The input-referred noise is the density of one input pair's mixed-mode current (i(iip) - i(iin))/2, with the I and Q pairs noisy and independent. It is the I output's noise at 2 MHz divided by sqrt(|Z_II|^2 + |Z_QI|^2), where Z_II and Z_QI are the transimpedances from the I pair and from the Q pair to the I output. The mixer's 200 kohm is noiseless in the bench, so the figure is the filter's own.

| Noise bench, extracted, sign-off run | tt (code 8) | slow (code 14) | fast (code 2) |
| --- | --- | --- | --- |
| Input-referred noise at 2 MHz | 6.49 pA/rtHz | 7.00 pA/rtHz | 6.26 pA/rtHz |
| Z_II, Z_QI | 47.8, 47.8 kohm | 32.6, 32.6 kohm | 59.2, 59.2 kohm |

## Linearity

IM3 of two 100 mV tones at 1.95 and 2.05 MHz is -37.9 dBc at tt and -25.1 dBc at slow (extracted, sign-off run). Over 10 mismatch samples at slow it lies between -18.9 and -26.7 dBc (doc/im3_mismatch.md). doc/headroom.md gives the cause: at slow every source and load stays within 3 to 70 mV of saturation over the swing.

## Trim

The code scales the cell current geometrically, IB = 0.40 I0 4^(code/15), so each step moves g by about 4.7% and the centre frequency by the same share. At tt the model's sweep over the codes gives g from 3.30 to 6.78 uS and a centre frequency from 1.40 to 2.70 MHz, -31% to +34% of that at code 8 (model, `make model-sweeps`, doc/model_sweeps.md). The DAC spans a current ratio of 3.9 with steps of 8.4 to 10.4% in IB (schematic, doc/bias.md). doc/trim.png shows the centre frequency of the transistors against the code at tt (extracted, `make plots`).

At power-up the register resets to code 7. The tran bench writes the trimmed code over the bus at 3.05 us, during the 5 us supply ramp. The register's outputs drive the pins through the kit's sky130_fd_sc_hd buf_1 on the ramping supply, so a high pin follows vdd and is within 10% of its final level from 4.5 us (write_settled_us; RTL in ngspice through d_cosim, tran bench of the sign-off run).

## Trim register

| Figure | Value | Source |
| --- | --- | --- |
| Cells | 8 (1 dfrtp, 3 dfstp, 4 mux2), 149 um2 | flow, synthesis |
| Die | 60 by 60 um | flow |
| Setup slack at 50 MHz, slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) | 6.84 and 8.92 ns | flow, 5% derate |
| Hold slack, slow and fast | 0.141 and 0.256 ns | flow, 5% derate |

## Blocks

| Block | Figures | Source | Note |
| --- | --- | --- | --- |
| bif_gm | g 4.86 uS at IB 3.68 uA, phase 0.11 deg at 2 MHz, two-tone IM3 -60 dBc at tt | schematic, gm bench | doc/gm_cell.md |
| bif_bias | I0 4.51 uA at tt, DAC range 3.9, steps 8.4 to 10.4% in IB | schematic, startup and dac benches | doc/bias.md |
| bif_cmfb | six loops, phase margin 61 to 88 deg over the corners and 53 to 90 deg over the crossings | extracted, cmfb bench; schematic, crossings | doc/failure_cmfb_loop.md |
| bif_receiver | common-gate PMOS on each pin, 3.67 folded sources on I0 and one on the node 1 CMFB line | schematic | doc/failure_fixture_current.md |
| bif_pole1 | drawn core, 659.3 by 307.2 um (202,514 um2), DRC and LVS clean | layout, `signoff run signoff/bif_pole1.toml` | doc/layout_pole1.md, doc/layout_pole1.png |

## Limitations

- IM3 at slow misses its row (doc/headroom.md).
- The peak transimpedance misses its row at ff, 1.62 V, 105 C with R and C high, a crossing outside the sign-off corners (doc/crossings.md).
- The noise misses its stretch goal at every corner.
- During the supply ramp the internal nodes rise towards vdd for a few microseconds, until the CMFB loops and their start-up followers take hold.
- Poles 2 and 3, the bias and the receivers are not drawn, so their wiring is an estimate.
