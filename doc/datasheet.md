# bitimage-filter datasheet

bitimage-filter is a complex Gm-C bandpass filter for the 2 MHz low-IF Bluetooth channel. It takes the mixer's folded-cascode currents directly and returns the I and Q channel voltages, with the image at -2 MHz rejected by at least 40 dB. The passband is the one in which Q lags I by 90 degrees, and the mixer's LO phase must follow that convention. A 4-bit trim register (bif_trim), delivered with the filter as synthesisable RTL, holds the trim code.

Every figure names its source and the run that made it:

- extracted: the whole filter in ngspice with pole 1 drawn and extracted (Magic, capacitance only), the other blocks from their schematics with junction areas and estimated wire loads;
- schematic: a block or the whole filter from its schematic alone;
- model: the Verilog-A model of doc/model.md, with its parameters from block runs at the same corner and code;
- RTL and flow: Icarus, and the stock OpenROAD flow on sky130hd.

"Sign-off run" is `signoff run signoff/bitimage_filter.toml` on revision c6dc9c0, as CI runs it (README). Every bench that depends on the trim code first sweeps the 16 codes and takes the code whose peak lies nearest 2 MHz.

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
| Input pin voltage | 1.40 V at tt (pin_v), 1.16 to 1.59 V over the corners and crossings, where the mixer's output must still be saturated | extracted, sign-off run and `make crossings` |
| Output common mode | vcm: 0.38 V at tt, 0.25 V at slow, 0.49 V at fast | schematic, gm bench (doc/headroom.md) |
| Transimpedance | (v(oip) - v(oin)) / i, with i the mixed-mode input current (i(iip) - i(iin))/2 | definition |
| Signal for 100 mV differential peak at the output | 1.06 uA mixed-mode at tt, 1.25 to 1.33 uA at slow | extracted, im3 bench of the sign-off run |
| Supply current | 235 uA at 1.8 V, 27 C, at code 7, the code that tt trims to | extracted, idd bench of the sign-off run |

The corners of the sign-off are tt (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -40 C, R and C high) and fast (ff, 1.98 V, 105 C, R and C low).

## Figures over the corners

From the sign-off run, extracted, after trim. The margin is the distance to the nearer limit, negative where the row is missed.

| Row | Limit | tt | slow | fast | Least margin |
| --- | --- | --- | --- | --- | --- |
| Centre frequency (fc) | 1.9 to 2.1 MHz | 2.011 | 1.958 | 2.019 | 58 kHz |
| Image rejection, 1.5 to 2.5 MHz (irr_band) | at least 40 dB | 48.0 | 46.8 | 47.5 | 6.8 dB |
| Gain at 2 MHz less gain at 3 MHz (att_3m) | at least 12 dB | 18.4 | 17.1 | 17.7 | 5.1 dB |
| The same at ff, 1.62 V, 105 C, R and C low (att_3m_fast_low_vdd, own row) | at least 12 dB | | | 17.8 | 5.8 dB |
| Peak transimpedance (main_gain) | 94 to 106 dBohm | 99.6 | 97.8 | 100.6 | 3.8 dB |
| IM3, two 100 mV tones at 1.95 and 2.05 MHz (im3) | at most -35 dBc | -44.9 | -28.4 | | -6.6 dB (missed at slow) |
| Supply current at the code tt trims to (idd) | at most 450 uA | 235 | | | 215 uA |
| Image rejection of a 2 MHz tone after power-up, trim register in the run (main_tt) | at least 30 dB | 53.3 | | | 23.3 dB |
| Worst phase margin of the six CMFB loops (cmfb_pm) | at least 45 deg | 63.3 | 72.4 | 62.3 | 17.3 deg |
| Bias current after a fast and a slow supply ramp (startup) | at least 1 uA | 4.51 | 3.10 | 6.44 | 2.10 uA |
| Model against transistors, centre frequency (model_fc) | at most 3 % | 0.61 | 1.91 | 0.69 | 1.09 % |
| Model against transistors, largest gain difference over 1.5 to 2.5 MHz (model_gain) | at most 0.5 dB | 0.33 | 0.43 | 0.28 | 0.07 dB |
| Input-referred noise at 2 MHz (noise_stretch, stretch) | at most 5 pA/rtHz | 5.48 | 5.26 | 5.69 | -0.69 pA/rtHz (missed) |
| Trim code picked | | 7 | 12 | 3 (5 at 1.62 V) | |

| Row | Limit | Figure | Source |
| --- | --- | --- | --- |
| Image rejection at 2 MHz, worst of 30 mismatch samples at tt (irr_mismatch) | at least 30 dB | 43.5 dB | extracted, sign-off run |
| The same against the stretch goal (irr_mismatch_stretch) | at least 36 dB | 43.5 dB | extracted, sign-off run |
| Failed checks of the register's testbench (logic_bench) | 0 | 0 of 13,649 | RTL, sign-off run |
| Unknown outputs after reset (logic_reset) | 0 | 0 | RTL, sign-off run |
| Worst setup or hold slack, slow and fast, 5% derate (flow_slack) | at least 0 ns | 0.141 ns | flow, sign-off run |
| Routing violations (flow_violations) | 0 | 0 | flow, sign-off run |

IM3 at slow misses its row after three recorded attempts on the cell of this revision (doc/headroom.md), and the noise misses its stretch goal at every corner. Both stand in signoff/pending or as stretch rows.

doc/response.png shows the signal and image transimpedance of the I output at the three corners, and doc/rejection.png the image rejection over the channel (extracted, the ac bench at tt, slow and fast on the circuit of revision c6dc9c0, plotted by doc/plots.py as `make plots` does).

## Crossings

`make crossings` runs the blocks' shortest benches and the ac bench at eleven crossings of the specification's ranges, among them sf and fs at 1.62 V, -40 C and 105 C with R and C high, and ss, ff and tt at 1.62 V with R and C low, where low supply and low capacitance tilt the passband the same way (doc/crossings.md, extracted pole 1, revision c6dc9c0). Every row that those runs measure is met at all eleven, and the trim picks codes 4 to 13, so none reaches an end of the range. The least margins over the crossings are 44.6 dB of image rejection and 13.8 dB of attenuation at 3 MHz (both at ss, 1.62 V, -40 C, R and C low), a centre frequency of 1.958 MHz (tt, 1.62 V, R and C low), 97.1 dBohm of transimpedance (sf, 1.62 V, 105 C, R and C high), 49.0 degrees of CMFB phase margin (ss, 1.98 V, -40 C, R and C high) and 2.9 uA of start-up current (sf, 1.62 V, -40 C, R and C high). At tt with R and C low, the ac bench at the fixed code 15 could not measure the band, because the response there does not fall 3 dB within the 4 MHz sweep; the trim never picks that code there (code 4).

## Mixer current

The mixer's DC current may move by 20% either way with little effect (`make mixer-current`, extracted, ac bench at tt, revision c6dc9c0; the 20 uA column is from the sign-off run):

| Mixer current into each pin | 16 uA | 20 uA | 24 uA |
| --- | --- | --- | --- |
| Trim code | 7 | 7 | 7 |
| Centre frequency | 2.016 MHz | 2.011 MHz | 2.006 MHz |
| Peak transimpedance | 99.65 dBohm | 99.56 dBohm | 99.47 dBohm |
| Image rejection, 1.5 to 2.5 MHz | 48.1 dB | 48.0 dB | 47.9 dB |
| Node 1 common-mode offset from vcm | -1.72 mV | -1.58 mV | -1.46 mV |

Every folded source of node 1 is on its CMFB line, so a 20% change of the mixer's current (4 uA) is shared by the 6.2 cell loads and 6.75 folded sources on that line, 0.31 uA each, 14% of IB at tt.

## Well bias

The cells' input and triode devices sit in an n-well on vnw, forward biased by about half their VSG: 0.55 V at slow, 0.45 V at tt and 0.27 V at fast (schematic, the gm deck of the model bench with the filter's well load, well_forward_v, sign-off run). The current that the wells return through the well divider (well_ua, ac bench) is 0.21 uA at tt and 0.89 uA at fast in the sign-off run, and 0.79 to 0.96 uA at the 105 C crossings (`make crossings`), under 0.5% of the 235 uA supply current. The vertical PNP of the forward-biased source junctions, whose collector is the substrate, is not in the kit's pfet_01v8 model, so the substrate current has not been simulated.

## Mismatch

From the 30 fixed-seed samples at tt of the sign-off run (extracted, doc/mismatch.md), the worst image rejection at 2 MHz is 43.5 dB against the 30 dB row. Over 1.5 to 2.5 MHz the least of the samples is 41.6 dB, so every sample also holds the 40 dB of the nominal row irr_band. The node common-mode offsets from vcm have a sigma of 6.5 mV over all six nodes and reach 26 mV.

The model gives the distribution over 1000 fixed-seed samples at tt (`make model-mismatch` on revision 2296aab, with the earlier folded sources and integrating capacitors, doc/model_mismatch.md, histogram in doc/model_mismatch.png). The spread of the blocks comes from 30 samples of four cells and four MIM capacitors at the code that tt trims to (schematic): 0.95% in g and 0.113% for a C1 half.

| Model, 1000 samples at tt | Mean | Sigma | Worst | At least 30 / 36 / 40 dB |
| --- | --- | --- | --- | --- |
| Image rejection at 2 MHz | 49.7 dB | 2.03 dB | 42.9 dB | 100 / 100 / 100 % |
| Least image rejection, 1.5 to 2.5 MHz | 44.6 dB | 1.48 dB | 38.3 dB | 100 / 100 / 99.6 % |

An I/Q error at the filter's input adds its own image. With 1% of gain error the model gives 44.9 dB at 2 MHz, with 1 degree of phase error 39.4 dB, and with both 38.4 dB, against 46.0, 41.2 and 40.0 dB from 20 log(2/e) (doc/model_mismatch.md).

## Noise

The input-referred noise is the density of one input pair's mixed-mode current (i(iip) - i(iin))/2, with the I and Q pairs noisy and independent. It is the I output's noise at 2 MHz divided by sqrt(|Z_II|^2 + |Z_QI|^2), where Z_II and Z_QI are the transimpedances from the I pair and from the Q pair to the I output. The mixer's 200 kohm is noiseless in the bench, so the figure is the filter's own.

| Noise bench, extracted, sign-off run | tt (code 7) | slow (code 12) | fast (code 3) |
| --- | --- | --- | --- |
| Input-referred noise at 2 MHz | 5.48 pA/rtHz | 5.26 pA/rtHz | 5.69 pA/rtHz |
| Z_II, Z_QI | 47.5, 47.6 kohm | 38.9, 39.0 kohm | 53.4, 53.4 kohm |

## Linearity

IM3 of two 100 mV tones at 1.95 and 2.05 MHz is -44.9 dBc at tt and -28.4 dBc at slow (extracted, sign-off run). Under mismatch at slow (10 fixed-seed samples, doc/im3_mismatch.md from `make im3-mismatch` on revision a6cceb6, with the earlier pole 1 floorplan) IM3 lies between -28.8 and -26.7 dBc at trim codes 12 and 13. doc/headroom.md gives the budget and the attempts: at slow every load keeps 87 mV or more above VDSAT and no load's gds passes 0.72 uS over the swing, yet the loads' conductance over the swing, the common-mode ripple at the 100 kHz beat and the cells' own distortion together still leave the row 6.6 dB short.

## Trim

The code is found by sweeping the 16 codes at the operating supply and temperature and taking the one whose peak lies nearest 2 MHz. The code holds the centre frequency only at the supply at which it was found, so the trim must be run again whenever the supply changes. At tt, code 7, found at 1.8 V (2.011 MHz), gives 1.832 MHz at 1.62 V and 2.110 MHz at 1.98 V; slow's code 12, found at 1.62 V, gives 2.319 MHz at 1.98 V, and fast's code 3, found at 1.98 V, gives 1.785 MHz at 1.62 V (extracted, bench ac_code of crossings/crossings.toml at the fixed code with `--at vdd=1.62,1.98`, revision c6dc9c0).

The code scales the cell current geometrically, IB = 0.26 I0 4^(code/15), so each step moves g by 5 to 6% and the centre frequency by the same share. The DAC spans a current ratio of 3.84 to 3.98 with steps of 8.4 to 10.4% in IB (schematic, dac bench, doc/bias.md). The model's sweep over the codes at tt, slow and fast is doc/model_sweeps.md (`make model-sweeps` on revision 2296aab, with the earlier folded sources and integrating capacitors). doc/trim.png shows the centre frequency of the transistors against the code at tt (extracted, `make plots`).

At power-up the register resets to code 7, the code that tt trims to. The tran bench writes the trimmed code over the bus at 3.05 us, during the 5 us supply ramp. The register's outputs drive the pins through the kit's sky130_fd_sc_hd buf_1 on the ramping supply, so a high pin follows vdd and is within 10% of its final level from 4.5 us (write_settled_us; RTL in ngspice through d_cosim, tran bench of the sign-off run).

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
| bif_gm | g 4.89 uS at IB 2.25 uA, phase 0.06 deg at 2 MHz, two-tone IM3 -57.1 dBc at tt (-65.5 dBc at slow) | schematic, the gm deck of the model bench with the filter's well load, sign-off run | doc/gm_cell.md |
| bif_bias | I0 4.51 uA at tt, DAC range 3.89, steps 8.4 to 10.1% in IB at tt | schematic, startup and dac benches | doc/bias.md |
| bif_cmfb | six loops, phase margin 62 to 72 deg over the corners and 49 to 87 deg over the crossings | extracted, cmfb bench; crossings | doc/failure_cmfb_loop.md |
| bif_receiver | common-gate PMOS on each pin carrying the whole mixer current, folded sources of 6.75 times a cell load's W/L at 6 um length on the node 1 CMFB line | schematic | doc/failure_receiver_pin_sink.md, doc/failure_passband_tilt.md |
| bif_pole1 | drawn common-centroid core, 659.3 by 310.3 um (204,545 um2), DRC and LVS clean (176 devices), I/Q centroids coincident, node 1 I/Q wiring 0.03% apart | layout, `signoff run signoff/bif_pole1.toml` | doc/layout_pole1.md, doc/layout_pole1.png |

## Limitations

- IM3 at slow misses its row (doc/headroom.md).
- The noise misses its stretch goal at every corner.
- After the supply ramp the node common modes take 25 to 30 us at tt, 30 to 60 us at slow and 20 to 25 us at fast to come within 2 mV of their final level, and the output is not valid before then. The powerup bench ramps the supply from 0 V in 5 us at code 7 and reads the worst node's offset from vcm at 10, 15, 20, 25, 30 and 60 us from the start of the ramp. At slow it is still 1.35 V off at 30 us, and at slow with its trimmed code 12 it is 13.2 mV off at 30 us and 1.4 mV at 60 us (extracted, `signoff sim signoff/bitimage_filter.toml powerup --corner tt,slow,fast --samples 0` and the same at slow with `--at code=12`, revision c6dc9c0).
- Poles 2 and 3, the bias and the receivers are not drawn, so their wiring is an estimate. Nodes 2 and 3 carry the extracted wiring of node 1 per unit column (425 and 378 fF a side), and C2 and C3 are sized with it.
