# Verilog-A model of the filter

The model is the ladder of ip/ rebuilt from three small Verilog-A modules and plain capacitors, with every value taken from block simulations at the same corner and trim code. It is linear, so it gives the small-signal response, image rejection and mismatch statistics in a fraction of a second, and nothing on linearity, noise or common mode. `make model` compiles model/*.va with OpenVAF into build/model, and the sign-off configuration loads the result through spice.osdi.

| Module | File | Equations | Parameters |
| --- | --- | --- | --- |
| bif_gm_va | model/bif_gm.va | i(outp, outn) = g H(s) v(inp, inn) + gout v(outp, outn), i(inp, inn) = s cin v(inp, inn), H(s) = (1 + s tz)/(1 + s tp) | g, gout, cin, tz, tp |
| bif_node_va | model/bif_node.va | i(p, n) = (gloss + s c) v(p, n), and the common mode held to ground by gcm | c, gloss, gcm |
| bif_receiver_va | model/bif_receiver.va | each pin draws (gin + s cin) v(pin), and alpha gin v(pin) enters its side of node 1 | gin, cin, alpha |

Every quantity is in mixed-mode terms, as the gm and nodes benches measure them: current into one side per volt of differential voltage. The phase of g is a zero (a lead) or a pole (a lag), since OpenVAF gives wrong results for delays.

model/bitimage_filter_model.sp holds the poles and the top with the same 44 unit cells on the same nets as ip/, which tests/test_model.py checks. Each MIM capacitor of C1, C2 and C3 is a plain capacitor. Everything else on a node (the tenth-scale cells, the CMFB amplifier, the receiver's output, the ballast, the wires and, on node 3, the bench's 1 pF loads) is one bif_node_va per node and channel.

## Parameters

The model bench (`python3 -m meas.model`, bench model of signoff/bitimage_filter.toml) runs these decks through $SIGNOFF_HEADER and $SIGNOFF_NETLIST at its corner:

1. The trim sweep of the transistor filter, which picks the code.
2. The gm deck at that code: g (g_us), gout (gout_ns), cin (cin_ff) and the phase of g at 1.5, 2 and 2.5 MHz. The phase is fitted as omega tau through the origin, and tau becomes tz for a lead or tp for a lag.
3. benches/model_blocks.sp at that code: the receiver and the MIM capacitors. The receiver's pins carry the fixture's DC current and an AC current with no source network, so the pin voltage gives gin and cin, and the output current gives alpha. The capacitors are of the sizes in ip/, which the bench checks.
4. The nodes deck at that code: the filter's 6 x 6 admittance at 2 MHz. Each node's c and gloss are its diagonal less what the model's own cells and capacitors put there at 2 MHz.
5. The ac deck at that code: the transistors' response.

The fixture's input network enters the model as it is written in benches/fixture.sp (200 kohm and 0.5 pF from each pin to ground), and the model is driven as the ac deck drives the transistors. The bench then prints every parameter, the centre frequency and peak transimpedance of both outputs for both filters, and the two figures of the rows:

- fc_err_pct = 100 |fc_model / fc_transistors - 1|, the worse of the I and Q outputs (row model_fc, at most 3 %);
- gain_err_db = |peak of the model - peak of the transistors| in dBohm, the worse of the two outputs (row model_gain, at most 0.5 dB).

The parameters go to model_parameters.json in the run's folder, from which the mismatch run takes its nominal model.

## Results

`signoff sim signoff/bitimage_filter.toml model --corner CORNER --samples 0`, extracted pole 1, on this revision:

| Figure | tt | slow | fast |
| --- | --- | --- | --- |
| Trim code | 8 | 14 | 2 |
| g, gm deck | 4.856 uS | 5.689 uS | 4.292 uS |
| Phase of g, as tz or tp | tz 152 ps | tz 255 ps | tp 1.8 ps |
| Centre frequency, transistors / model | 2.0132 / 2.0159 MHz | 1.9755 / 1.9796 MHz | 1.9763 / 2.0073 MHz |
| Peak transimpedance, transistors / model | 99.61 / 99.66 dBohm | 96.30 / 96.33 dBohm | 101.47 / 101.61 dBohm |
| Image rejection, 1.5 to 2.5 MHz, transistors / model | 45.9 / 46.0 dB | 44.4 / 44.4 dB | 47.9 / 47.2 dB |
| fc_err_pct (at most 3 %) | 0.14 % | 0.21 % | 1.57 % |
| gain_err_db (at most 0.5 dB) | 0.045 dB | 0.035 dB | 0.14 dB |
| Wall time, CPU time | 1.9, 1.9 min | 2.1, 2.1 min | 2.1, 2.1 min |

At fast the transistors' coupling terms in the nodes run are 2.6% below the g of the gm deck's cell, while at tt and slow they are within 0.2%. The coupling sets the centre frequency, so this is most of the 1.6% at fast. The likely cause is the well line. The gm deck biases one cell, while in the filter vnw carries the junction current of every cell. In operating points of the whole filter (ac deck at the trimmed code) the input devices' well is forward biased by 0.30 V at fast against 0.38 V in the gm deck, and by 0.47 V at tt against 0.52 V, with IB within 0.1% of the gm deck's in both. A smaller forward bias raises the threshold of the input and triode devices and so moves g.

## Runs outside CI

- `make model-sweeps` runs the model at every trim code of tt, slow and fast, each code with its own gm, blocks and nodes decks, and writes doc/model_sweeps.md and doc/model_sweeps.png.
- `make model-mismatch` takes the spread of g and of the MIM capacitors from 30 samples of benches/model_blocks.sp, runs 1000 samples of the model at tt, and writes doc/model_mismatch.md and doc/model_mismatch.png with the image rejection against an I/Q error at the input.

Both use model/runs.toml, which has the corners of the locked limits and no rows.
