# bitimage-filter

bitimage-filter is the complex Gm-C channel filter of a 2 MHz low-IF Bluetooth receiver on SKY130 (sky130A). The mixer's folded-cascode output currents enter it directly, and it returns the wanted channel (1.5 to 2.5 MHz) as two differential voltages, I and Q, with the image at -2 MHz rejected. There is no polyphase network, buffer, gain stage or AC coupling between mixer and filter.

Each path is a leapfrog third-order Butterworth lowpass (0.5 MHz cutoff), shifted to +2 MHz by transconductors that couple the I and Q integrators. Every transconductor is a unit cell of g, the PMOS pair with triode degeneration of "Image rejection for Bluetooth receiver", section 3.2. The wanted channel is the one in which Q lags I by 90 degrees.

```
 iip/iin ──► receiver I ──► node 1 I ──► node 2 I ──► node 3 I ──► oip/oin
                              ▲ │ 4g        ▲ │ 8g       ▲ │ 4g     coupling cells
 iqp/iqn ──► receiver Q ──► node 1 Q ──► node 2 Q ──► node 3 Q ──► oqp/oqn
                           bif_pole1     bif_pole2    bif_pole3     (one CMFB amplifier per node)
 bif_bias: PMOS beta multiplier, start-up, geometric 4-bit DAC (trim3..0), vbp, vbn, vnw, vcm, vgc
```

## Results

Schematic after trim, from `signoff run signoff/bitimage_filter.toml` on this revision (the run that CI repeats). Each bench whose figure depends on the trim code first sweeps the 16 codes and takes the one whose peak lies nearest 2 MHz.

| Row | Limit | tt | slow | fast |
| --- | --- | --- | --- | --- |
| Centre frequency (fc) | 1.9 to 2.1 MHz | 1.966 | 1.992 | 1.990 |
| Image rejection, 1.5 to 2.5 MHz (irr_band) | at least 40 dB | 47.7 | 44.0 | 48.0 |
| Image rejection at 2 MHz, worst of 30 samples (irr_mismatch) | at least 30 dB | 43.8 | | |
| Gain at 2 MHz less gain at 3 MHz (att_3m) | at least 12 dB | 17.7 | 15.2 | 17.6 |
| Peak transimpedance (main_gain) | 94 to 106 dBohm | 100.2 | 95.4 | 101.7 |
| IM3, two 100 mV tones at 1.95 and 2.05 MHz (im3) | at most -35 dBc | -37.8 | -17.2 (open) | |
| Supply current, 1.8 V, 27 C, code 7 (idd) | at most 450 uA | 345 | | |
| Image rejection from a power-up transient (main_tt) | at least 30 dB | 53.9 | | |
| Worst CMFB phase margin of six loops (cmfb_pm) | at least 45 deg | 64.5 | 84.2 | 51.3 |
| Bias current after a fast and a slow ramp (startup) | at least 1 uA | 4.51 | 3.10 | 6.44 |
| Input-referred noise at 2 MHz (noise_stretch, stretch) | at most 5 pA/rtHz | 4.26 | 5.03 | 4.27 |
| Trim code picked | | 7 | 14 | 2 |
| Peak less the middle of the -3 dB band | | -34 kHz | -33 kHz | -23 kHz |

Every figure is from the schematic, with junction areas and estimated wire loads, since no block is drawn yet. IM3 at slow and the rows on the Verilog-A model and the trim register are open and listed in signoff/pending. Only a final line of SIGNOFF PASS is signed off. While signoff/pending holds rows, the run ends in SIGNOFF OPEN.

The datasheet curves (from the ac bench at tt) are doc/response.png and doc/trim.png.

## Use

Two commands on a machine with the tools below:

    make run      # the filter at typical: every bench once at tt, printing its figures
    make test     # the measurement code's tests, then the whole sign-off (what CI runs)

`make run` and `make test` install the Python packages of requirements.txt first. `make plots` redraws the datasheet curves. Single benches run as `make ac`, `make gm` and so on.

## Tools

| Tool | Use |
| --- | --- |
| ngspice 45 | every simulation |
| signoff | the project's sign-off command (`signoff help`), installed on the machine image. It runs the benches at tt, slow and fast, the 30-sample mismatch run, and holds each figure to the specification |
| Python 3 with numpy, pytest, matplotlib | the measurement code in meas/, its tests, the plots |

sky130A is expected under $PDK_ROOT.

## Files

| Folder | Contents |
| --- | --- |
| ip/ | The circuit, one block a file: bif_gm, bif_damp (tenth-scale cell), bif_cmfb, bif_receiver, bif_bias, bif_pole1..3 and the top bitimage_filter |
| benches/ | Plain ngspice decks, with the shared mixer and load fixture |
| meas/ | The drivers that run the decks (bench.py) and the code that turns their tables into figures |
| tests/ | pytest tests of meas/, with their own inputs in tests/cases/ |
| signoff/ | The configuration, the locked limits and the pending list |
| doc/ | Design notes, the design review, the headroom budget and one note for each design failure |
