# Verilog-A model of the filter

The model is the ladder of ip/ rebuilt from three small Verilog-A modules and plain capacitors. Each element stands for one block of the circuit and takes its values from that block's own deck at the same corner and trim code. Nothing is fitted to the whole filter, so a wrong figure of any block moves the model away from the transistors. The model is linear: it gives the small-signal response, the image rejection and the mismatch statistics in a fraction of a second, and nothing on linearity, noise or common mode. `make model` compiles model/*.va with OpenVAF into build/model, and the sign-off configuration loads the result through spice.osdi.

| Module | File | Equations | Parameters |
| --- | --- | --- | --- |
| bif_gm_va | model/bif_gm.va | i(outp, outn) = g H(s) v(inp, inn) + (gout + s cout) v(outp, outn), i(inp, inn) = s cin v(inp, inn), H(s) = (1 + s tz)/(1 + s tp) | g, gout, cout, cin, tz, tp |
| bif_cmfb_va | model/bif_cmfb.va | i(p, n) = (gin + s cin) v(p, n), and the common mode held to ground by gcm | gin, cin, gcm |
| bif_receiver_va | model/bif_receiver.va | each pin draws (gin + s cin) v(pin), and alpha gin v(pin) enters its side of node 1, whose pin has its own gout + s cout | gin, cin, alpha, gout, cout |

Every cell figure is in mixed-mode terms, as the gm bench measures it: current into one side per volt of differential voltage. The receiver's figures are per pin. The phase of g is a zero (a lead) or a pole (a lag), since OpenVAF gives wrong results for delays.

## What each node is built from

model/bitimage_filter_model.sp holds the poles and the top with the same 44 unit cells, 8 tenth-scale cells, 6 CMFB amplifiers and 2 receivers on the same nets as ip/, which tests/test_model.py checks. The model bench (`python3 -m meas.model`, bench model of signoff/bitimage_filter.toml) first runs the trim sweep of the transistor filter for the code, then these decks at that code:

| Element | In the circuit | Model | Taken from |
| --- | --- | --- | --- |
| Unit cell | bif_gm, 44 | bif_gm_unit | gm deck: g at 1 kHz, the phase of g at 1.5, 2 and 2.5 MHz, the output admittance and the input capacitance at 2 MHz |
| Tenth-scale cell | bif_damp, 2 crossed on each side of nodes 1 and 3 | bif_damp_unit | benches/model_blocks.sp: g and its phase, the input capacitance and the output admittance |
| CMFB amplifier | bif_cmfb, one on each node | bif_cmfb_unit | benches/model_blocks.sp: the differential admittance of its sense inputs, its output held where the reference loop holds it |
| Receiver | bif_receiver, one per channel | bif_receiver_unit | benches/model_blocks.sp: the pin's admittance and the share of its current that reaches node 1 with the outputs held, then each output's admittance with no input signal |
| C1, C2, C3 | two MIM halves across each node | ccap_* | benches/model_blocks.sp, capacitors of the sizes in ip/ (checked) |
| Ballast | 1 pF MIM from each side of nodes 1 and 2 to vss | cballast_* | benches/model_blocks.sp, a capacitor of the size in ip/ (checked) |
| Wires | node 1 drawn, nodes 2 and 3 estimated | cwire_* | the capacitor lines of the sections as the run simulates them: pole 1 from the extracted netlist, poles 2 and 3 from ip/ |
| Source and load | fixture | r, c and cload on each copy | benches/fixture.sp as written (200 kohm and 0.5 pF on each pin, 1 pF on each output) |

A wire capacitor between a node's two sides stays across it. One from a side to any other net (vss, a bias line, the other channel's node) goes to ground, which is what the differential signal sees, since the other channel's node couples equally to both sides.

The cells' input and triode devices sit in an n-well on vnw, which the bias holds through a high-ohmic divider. In the filter vnw carries the junction current of every cell, which lifts it. At fast, code 3, the wells are forward biased by 0.274 V in the filter (an operating point of the ac deck's circuit, revision ae77876) and by 0.350 V with one cell on the line, and the cell's g is 1.6% lower in the filter (gm deck of the model bench: 4.556 uS on revision ae77876, 4.483 uS with the well load on revision b5d85ae). Both block decks therefore carry benches/well_load.sp, which stands for the filter's cells that the deck does not hold, at rest, with widths, fingers and junctions scaled by their count (tests/test_well_load.py checks the scaling and the counts against ip/). With it the gm deck gives the forward bias of the whole filter to within 1 mV at tt and fast (0.448 and 0.274 V, against 0.448 and 0.275 V in the same operating points of the filter), and g to within 0.25% of the couplings of the transistors' nodes deck.

The model leaves out what no block deck gives: couplings between different nodes through the wiring or a cell's gate-drain capacitance (only the forward g and its phase), the receiver's reverse transmission, and the junction areas of the drawn core, for which the block decks use those of the schematics. The nodes bench of the transistor filter, which the model no longer reads, shows what this leaves (see below).

## Figures

The bench prints every parameter, each node's capacitance and conductance in the model (node_1i_c_ff, node_1i_g_over_g and so on, the diagonal of its admittance at 2 MHz without the output loads), the centre frequency and peak transimpedance of both outputs for both filters, and these comparisons, each the worse of the I and Q outputs:

- fc_err_pct = 100 |fc_model / fc_transistors - 1| (row model_fc, at most 3 %);
- gain_err_db, the largest difference of the signal gain between the two filters over 1.5 to 2.5 MHz (row model_gain, at most 0.5 dB);
- peak_err_db, the difference of the peak transimpedance, and irr_min_err_db, the difference of the least image rejection over 1.5 to 2.5 MHz, printed with no row.

The parameters go to model_parameters.json in the run's folder, from which the mismatch run takes its nominal model.

## Results

The model bench of the sign-off run of revision c6dc9c0 (`signoff run signoff/bitimage_filter.toml`, extracted pole 1):

| Figure | tt | slow | fast |
| --- | --- | --- | --- |
| Trim code | 7 | 12 | 3 |
| g, gm deck | 4.890 uS | 5.606 uS | 4.483 uS |
| Phase of g, as tz | 85 ps | 101 ps | 83 ps |
| Well forward bias, gm deck with the well load | 0.448 V | 0.545 V | 0.274 V |
| g of the tenth-scale cell, and its lead as tz | 0.642 uS, 2.65 ns | 0.768 uS, 2.27 ns | 0.565 uS, 3.00 ns |
| Receiver output, per pin | 1.18 uS, 299 fF | 1.65 uS, 403 fF | 0.95 uS, 252 fF |
| CMFB sense inputs | 43 nS, 41 fF | 77 nS, 45 fF | 32 nS, 35 fF |
| Node 1 / 2 / 3, model (node 3 with the 0.5 pF of the loads) | 1556 / 3205 / 1566 fF | 1799 / 3633 / 1715 fF | 1392 / 2866 / 1465 fF |
| Node 1 / 2 / 3, nodes deck of the transistors | 1546 / 3207 / 1568 fF | 1799 / 3639 / 1721 fF | 1383 / 2868 / 1467 fF |
| Centre frequency, transistors / model | 2.0107 / 1.9986 MHz | 1.9577 / 1.9951 MHz | 2.0186 / 2.0047 MHz |
| Peak transimpedance, transistors / model | 99.56 / 99.84 dBohm | 97.83 / 98.11 dBohm | 100.58 / 100.80 dBohm |
| Image rejection, 1.5 to 2.5 MHz, transistors / model | 48.0 / 48.4 dB | 46.8 / 47.1 dB | 47.5 / 48.0 dB |
| fc_err_pct (at most 3 %) | 0.61 % | 1.91 % | 0.69 % |
| gain_err_db, over 1.5 to 2.5 MHz (at most 0.5 dB) | 0.33 dB | 0.43 dB | 0.28 dB |
| peak_err_db | 0.28 dB | 0.27 dB | 0.22 dB |

The transistors' node capacitances are those of the nodes bench on the same revision at the same codes (`signoff sim signoff/bitimage_filter.toml nodes --corner tt,slow,fast --samples 0`). Every node of the model lies within 0.7% of the transistors', and the couplings within 0.35% of g. Node 1's conductance is 0.03 to 0.05 g below the transistors', most likely the receiver's output, which the blocks deck takes with no source network on the pins.

The model's centre frequency stays within 1.995 to 2.005 MHz at the three corners while that of the transistors spreads from 1.958 to 2.019 MHz. C1 and C3 are set below C2/2 at tt (doc/failure_passband_tilt.md), so the transistors' peak lies 28 to 49 kHz off the middle of the band at these corners, and the peak of this flat-topped response moves with any small tilt across the band. fc_err_pct therefore gives the larger share of the disagreement, and the gain over the band, which the row judges, agrees to 0.43 dB.

Before the nodes were built from block decks (revision ae77876), the same bench gave 0.13 / 0.55 / 1.63 % and, at the peak alone, 0.08 / 0.07 / 0.20 dB, with every node fitted to the transistors' own diagonal.

## Tests

- tests/test_model.py: the ladder of the model against that of ip/, a known admittance of a small ladder, the wire loads of a small extracted netlist, the gain comparison over the band on a known tilt in both orders, the ideal model against the closed form of the shifted Butterworth ladder, and a run of the model from the committed block logs (tests/cases/model_gm.log and model_blocks.log) in which every MIM figure is made 10% larger, which must lower the centre frequency by 2 to 5%.
- The planted fault model_c2_read (tests/faults/model_c2_read.patch) reads each half of C2 from the blocks deck's C3 capacitor. The sign-off's fault check applies it to a copy and requires row model_gain to fail.

## Runs outside CI

- `make model-sweeps` runs the model at every trim code of tt, slow and fast, each code with its own gm and blocks decks, and writes doc/model_sweeps.md and doc/model_sweeps.png.
- `make model-mismatch` runs the model bench at tt for the nominal model and its trim code, takes the spread of g and of the MIM capacitors from 30 samples of benches/model_blocks.sp at that code, runs 1000 samples of the model at tt, and writes doc/model_mismatch.md and doc/model_mismatch.png with the image rejection against an I/Q error at the input.

Both use model/runs.toml, which has the corners of the locked limits and no rows.
