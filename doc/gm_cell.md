# Unit transconductor bif_gm

bif_gm is the triode-degenerated PMOS transconductor of "Image rejection for Bluetooth receiver", section 3.2 (figure 7, equations 7 and 8). A PMOS current source feeds each source node, the input pair carries the signal to the NMOS loads, and two triode PMOS devices in parallel between the source nodes, one gated by each input, set the transconductance. The input and triode devices share the n-well vnw, which the bias holds 0.3 to 0.4 V below the source nodes to lower their threshold by about 0.1 V. The current sources have their bodies on vdd, and the loads are gated by the node's CMFB line.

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
| xsource_p, xsource_n | 12 / 2 | Moderate inversion, so that VSD - VDSAT stays positive at slow with the node 0.1 V above vcm. The drain capacitance stays small for the phase budget |
| xinput_p, xinput_n | 4.2 / 1.85 | Low W/L gives the overdrive that linearity needs within the slow headroom. Its gate area balances the lead from the source-node capacitance |
| xtriode_p, xtriode_n | 1 / 4 | beta1/beta2 = 9.1, alpha = 3.3. At least 240 mV of overdrive over the whole input range |
| xload_p, xload_n | 32 / 8 | W/L of 4 keeps VDS - VDSAT positive at vcm - 0.1 V at slow. Longer devices at the same W/L give no lower output conductance at these VDS |

The tenth-scale cell bif_damp has every W/L a tenth of this one at the same bias. Two of them with crossed inputs take 0.27 g off each termination (they come out at about 0.13 g each, since the narrow devices do not scale exactly).

## Results

Bench gm, schematic, with the real bif_bias at the code that each corner's trim of the whole filter picks, and a second cell held at vcm by its own bif_cmfb to set vcmfb as the CMFB loop of a node does at rest. Run by `signoff sim signoff/bitimage_filter.toml gm --corner CORNER --samples 0` on this revision. The bench has no row, so `signoff run` does not run it.

| Figure | tt (code 8) | slow (code 14) | fast (code 2) | Budget |
| --- | --- | --- | --- | --- |
| IB per side (ib_ua) | 3.68 uA | 4.13 uA | 3.18 uA | about 3.5 uA |
| g (g_us) | 4.86 uS | 5.69 uS | 4.29 uS | 5 uS at tt |
| IB/g (ib_over_g_v) | 0.76 V | 0.73 V | 0.74 V | about 0.7 V |
| g flatness over plus and minus 0.2 V (g_flat_pct) | 1.4 % | 1.1 % | 1.2 % | 1 % (not met) |
| Peak output current at 0.3 V (ipeak_ua) | 1.47 uA | 1.71 uA | 1.29 uA | at least 1 uA |
| Two-tone IM3, 2 x 100 mV (im3_dbc) | -59.6 dBc | -74.2 dBc | -63.5 dBc | at most -55 dBc |
| Phase of g at 1.5 / 2 / 2.5 MHz | 0.08 / 0.11 / 0.14 deg | 0.14 / 0.18 / 0.23 deg | 0.00 / 0.00 / 0.00 deg | 0.2 deg at 2 MHz |
| Differential output conductance (gout_ns) | 121 nS | 234 nS | 83 nS | |
| Least VDS - VDSAT, sources / loads | 185 / 152 mV | 56 / 46 mV | 332 / 250 mV | positive |
| Least triode overdrive | 253 mV | 254 mV | 237 mV | positive |
| Well forward bias (well_forward_v) | 0.52 V | 0.58 V | 0.38 V | |
| vcm from the bias | 0.344 V | 0.221 V | 0.457 V | middle of the window |

A positive phase is a lead. The margins are the least over the four cases of inputs and outputs at vcm plus or minus 0.10 V, with the well where the bias holds it, and the run log lists every device in every case. The flatness misses its 1% budget at every corner, though the IM3 budget, which is what the flatness stands for, is met. The current sources and loads carry nf=2, as they are drawn in pole 1.

The first sizing at half these widths held a 10-sample mismatch run at tt to a g sigma of 1.2%. Doubling every width at the same length and current density does not raise that figure. The mismatch of the whole filter is covered by the ac bench's 30 samples.

## Notes

- g follows IB to the power 0.5, so the DAC's 9.7% step in IB is a 4.7% step in g, as planned.
- Each femtofarad on a source node adds about 0.02 degrees of lead at 2 MHz, so those nets must stay short in the layout.
- No noise analysis and no well leakage run were made on the cell alone. The filter's noise bench covers its noise, and the forward current of all wells at fast is in doc/bias.md.
