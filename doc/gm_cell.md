# Unit transconductor bif_gm

bif_gm is the triode-degenerated PMOS transconductor of "Image rejection for Bluetooth receiver", section 3.2 (figure 7, equations 7 and 8). A PMOS current source feeds each source node, the input pair carries the signal to the NMOS loads, and two triode PMOS devices in parallel between the source nodes, one gated by each input, set the transconductance. The input and triode devices share the n-well vnw, which the bias holds 0.35 to 0.55 V below the source nodes to lower their threshold by about 0.1 V. The current sources have their bodies on vdd, and the loads are gated by the node's CMFB line.

The cell is inverting. We count g in the mixed-mode sense of the ladder's node equations: the current into one output per volt of differential input, i(outp) = -g (v(inp) - v(inn)) with the outputs held. Non-inverting connections are made by crossing the input wires at the pole level.

| Port | Function |
| --- | --- |
| inp, inn | Differential input, at the node common mode |
| outp, outn | Output currents (outp is the drain of the device gated by inp) |
| vbp | Gate of the current sources, from a diode-connected copy of xsource_p carrying IB |
| vnw | Shared n-well of the input and triode devices |
| vcmfb | Gate of the NMOS loads, from the node's CMFB amplifier |
| vdd, vss | Supply |

## Sizing

| Device | W/L (um) | Reason |
| --- | --- | --- |
| xsource_p, xsource_n | 24 / 2, four fingers | Twice the width of the first drawn cell at the same current, for a lower VDSAT at slow. Four 6 um fingers, as drawn |
| xinput_p, xinput_n | 7.14 / 1.85, one finger | Wide for a low overdrive, so that VSG leaves room at slow and the same g takes less current. Two 3.57 um fingers fall in another model bin (doc/failure_input_fingers.md). Its gate area balances the lead from the source-node capacitance |
| xtriode_p, xtriode_n | 1.93 / 4 | beta1/beta2 = 8.0, the most linear ratio at tt and slow for this width (doc/headroom.md) |
| xload_p, xload_n | 64 / 8, four fingers | W/L of 8 keeps VDSAT low, so that gds stays near 0.5 uS or below at vcm - 0.1 V at slow |

The tenth-scale cell bif_damp has every W/L a tenth of this one at the same bias. Two of them with crossed inputs take about 0.13 g each off each termination (nodes 1 and 3). Node 2 has none, since its loads alone give 0.2 g of loss.

## Results

Bench gm, schematic, with the real bif_bias at the code that each corner's trim of the whole filter picks, and a second cell held at vcm by its own bif_cmfb to set vcmfb as the CMFB loop of a node does at rest. Run by `signoff sim signoff/bitimage_filter.toml gm --corner tt,slow,fast --samples 0` on revision 52b71f5. The bench has no row, so `signoff run` does not run it.

| Figure | tt (code 7) | slow (code 13) | fast (code 3) | Budget |
| --- | --- | --- | --- | --- |
| IB per side (ib_ua) | 2.25 uA | 2.49 uA | 2.34 uA | |
| g (g_us) | 4.88 uS | 5.91 uS | 4.56 uS | 5 uS at tt |
| IB/g (ib_over_g_v) | 0.46 V | 0.42 V | 0.51 V | |
| g flatness over plus and minus 0.2 V (g_flat_pct) | 1.9 % | 2.1 % | 1.8 % | 1 % (not met) |
| Peak output current at 0.3 V (ipeak_ua) | 1.47 uA | 1.76 uA | 1.37 uA | at least 1 uA |
| Two-tone IM3, 2 x 100 mV (im3_dbc) | -58.8 dBc | -66.8 dBc | -61.1 dBc | at most -55 dBc |
| Phase of g at 1.5 / 2 / 2.5 MHz | 0.04 / 0.06 / 0.07 deg | 0.06 / 0.08 / 0.11 deg | 0.00 / 0.00 / 0.00 deg | 0.2 deg at 2 MHz |
| Differential output conductance (gout_ns) | 94 nS | 143 nS | 76 nS | |
| Least VDS - VDSAT, sources / loads | 274 / 215 mV | 134 / 105 mV | 411 / 311 mV | positive |
| Largest gds, sources / loads | 0.10 / 0.20 uS | 0.27 / 0.51 uS | 0.07 / 0.15 uS | near 1 uS or below |
| Least triode overdrive | 126 mV | 133 mV | 121 mV | positive |
| Well forward bias (well_forward_v) | 0.48 V | 0.55 V | 0.35 V | |
| vcm from the bias | 0.378 V | 0.255 V | 0.489 V | middle of the window |

A positive phase is a lead. The margins are the least over the four cases of inputs and outputs at vcm plus or minus 0.10 V, with the well where the bias holds it, and the run log lists every device in every case. The flatness misses its 1% budget at every corner, though the IM3 budget, which is what the flatness stands for, is met. The current sources and loads carry nf=4, as they are drawn in pole 1.

An early sizing of a quarter of these input widths held a 10-sample mismatch run at tt to a g sigma of 1.2%. Wider devices do not raise that figure. The mismatch of the whole filter is covered by the ac bench's 30 samples.

## Notes

- g follows IB to a power of 0.5 to 0.6, so the DAC's 9.7% step in IB is a 5 to 6% step in g.
- Each femtofarad on a source node adds about 0.02 degrees of lead at 2 MHz, so those nets must stay short in the layout.
- No noise analysis and no well leakage run were made on the cell alone. The filter's noise bench covers its noise, and the forward current of all wells at fast is in doc/bias.md.
