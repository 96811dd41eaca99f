# bitimage-filter

bitimage-filter is the complex Gm-C channel filter of a 2 MHz low-IF Bluetooth receiver on SKY130 (sky130A). The mixer's folded-cascode output currents enter it directly, and it returns the wanted channel (1.5 to 2.5 MHz) as two differential voltages, I and Q, with the image at -2 MHz rejected. There is no polyphase network, buffer, gain stage or AC coupling between mixer and filter.

Each path is a leapfrog third-order Butterworth lowpass (0.5 MHz cutoff), shifted to +2 MHz by transconductors that couple the I and Q integrators. Every transconductor is a unit cell of g, the PMOS pair with triode degeneration of "Image rejection for Bluetooth receiver", section 3.2. The wanted channel is the one in which Q lags I by 90 degrees.

```
 iip/iin ──► receiver I ──► node 1 I ──► node 2 I ──► node 3 I ──► oip/oin
                              ▲ │ 4g        ▲ │ 8g       ▲ │ 4g     coupling cells
 iqp/iqn ──► receiver Q ──► node 1 Q ──► node 2 Q ──► node 3 Q ──► oqp/oqn
                           bif_pole1     bif_pole2    bif_pole3     (one CMFB amplifier per node)
 bif_bias: PMOS beta multiplier, start-up, geometric 4-bit DAC (trim3..0), vbp, vnw, vcm, vgc
```

## Results

From `signoff run signoff/bitimage_filter.toml` on revision c6dc9c0 (the circuit and model of this revision, the run that CI repeats), after trim. Each bench whose figure depends on the trim code first sweeps the 16 codes and takes the one whose peak lies nearest 2 MHz. Pole 1 is drawn as a common-centroid core. "Extracted" is the whole filter with the extracted pole 1 core (Magic, capacitance only) and the other blocks as schematics with junction areas and estimated wire loads; the wire loads of nodes 2 and 3 are node 1's extracted wiring per unit column. signoff's status lines say "on the schematic" for this configuration of kind models, but its netlist folder holds the extracted bif_pole1.

| Row | Limit | tt | slow | fast | Source |
| --- | --- | --- | --- | --- | --- |
| Centre frequency (fc) | 1.9 to 2.1 MHz | 2.011 | 1.958 | 2.019 | extracted |
| Image rejection, 1.5 to 2.5 MHz (irr_band) | at least 40 dB | 48.0 | 46.8 | 47.5 | extracted |
| Image rejection at 2 MHz, worst of 30 samples (irr_mismatch) | at least 30 dB | 43.5 | | | extracted |
| Gain at 2 MHz less gain at 3 MHz (att_3m) | at least 12 dB | 18.4 | 17.1 | 17.7 | extracted |
| The same at ff, 1.62 V, 105 C, R and C low (att_3m_fast_low_vdd, own row) | at least 12 dB | | | 17.8 | extracted |
| Peak transimpedance (main_gain) | 94 to 106 dBohm | 99.6 | 97.8 | 100.6 | extracted |
| IM3, two 100 mV tones at 1.95 and 2.05 MHz (im3) | at most -35 dBc | -44.9 | -28.4 (open) | | extracted |
| Supply current, 1.8 V, 27 C, at the code tt trims to (idd) | at most 450 uA | 235 | | | extracted |
| Image rejection from a power-up transient, trim register in the run (main_tt) | at least 30 dB | 53.3 | | | extracted |
| Worst CMFB phase margin of six loops (cmfb_pm) | at least 45 deg | 63.3 | 72.4 | 62.3 | extracted |
| Bias current after a fast and a slow ramp (startup) | at least 1 uA | 4.51 | 3.10 | 6.44 | schematic (bif_bias) |
| Verilog-A model against the transistors, centre frequency (model_fc) | at most 3 % | 0.61 | 1.91 | 0.69 | model against extracted |
| Verilog-A model against the transistors, largest gain difference over 1.5 to 2.5 MHz (model_gain) | at most 0.5 dB | 0.33 | 0.43 | 0.28 | model against extracted |
| Trim register testbench, failed checks (logic_bench) | 0 | 0 | | | RTL |
| Trim register, unknown outputs after reset (logic_reset) | 0 | 0 | | | RTL |
| Trim register routed on sky130hd, worst slack at slow and fast (flow_slack) | at least 0 ns | 0.141 | | | flow |
| Trim register, routing violations (flow_violations) | 0 | 0 | | | flow |
| Input-referred noise at 2 MHz, one input pair (noise_stretch, stretch) | at most 5 pA/rtHz | 5.48 | 5.26 | 5.69 | extracted |
| Largest I/Q centroid offset of a matched group of pole 1 (balance_centroid, own row) | at most 0.1 um | 0 | | | layout (GDS) |
| I/Q difference of node 1's wiring capacitance (balance_node1, own row) | at most 0.1 % | 0.031 | | | extracted pole 1 |
| Largest difference of a signal-to-bias coupling from its I/Q mirror (balance_coupling, own row) | at most 1 fF | 0.75 | | | extracted pole 1 |
| Trim code picked | | 7 | 12 | 3 (5 at 1.62 V) | extracted |
| Peak less the middle of the -3 dB band | | +49 kHz | -28 kHz | +28 kHz (-33 kHz at 1.62 V) | extracted |

`signoff run signoff/bif_pole1.toml` judges the drawn core alone: zero DRC errors in KLayout's kit deck and in Magic's full rules, an LVS match (176 devices, 17 ports), and irr_band on the extracted core in the full circuit at tt, slow and fast (doc/layout_pole1.md). It ends in SIGNOFF PASS. signoff/bif_pole2.toml and signoff/bif_pole3.toml hold the locked row of each undrawn pole (irr_band) to that pole's schematic, with its estimated wire loads, in the full circuit with pole 1 extracted. Both rows stand in signoff/pending until the poles are drawn, so those runs end in SIGNOFF OPEN. The balance bench of signoff/bitimage_filter.toml reads the centroid of every matched I and Q group of pole 1 from the built GDS and the node 1 and coupling capacitances from the extracted netlist, for the three own rows above.

Row att_3m_fast_low_vdd is the project's own. It judges att_3m at the crossing of ff, 1.62 V and 105 C with R and C low, where low supply and low capacitance tilt the passband the same way (doc/failure_passband_tilt.md).

The model rows compare the Verilog-A model (model/, doc/model.md) against the extracted filter. Every node of the model is built from block runs at the same corner and code (the cells, the CMFB amplifiers' sense inputs, the receivers, the MIM capacitors) and from the sections' wiring, with nothing taken from the whole filter. The logic rows come from Icarus (rtl/tb/) and from the stock OpenROAD flow (flow/), which have no corners. The trim register runs in Icarus through ngspice's d_cosim in the power-up transient of main_tt, resets to code 7 and is written with the trimmed code during the supply ramp.

Five planted faults ([[fault]] entries, tests/faults/) show that the sign-off catches a slip in the bias start-up (row startup), in a coupling cell (row model_gain), in the model's read of a block (row model_gain), in the layout of pole 1 (LVS) and in the trim register (row logic_bench).

IM3 at slow misses its row (-28.4 dBc against -35 dBc) after three recorded attempts on the wider cell of this revision (doc/headroom.md). It is listed in signoff/pending, so the run of signoff/bitimage_filter.toml ends in SIGNOFF OPEN. Only a final line of SIGNOFF PASS is signed off.

The crossings of the specification's ranges are recorded in doc/crossings.md (`make crossings`, outside CI, run on the circuit of revision c6dc9c0 with pole 1 extracted): the blocks' shortest benches and the ac bench after trim at eleven crossings, among them sf and fs at 1.62 V, -40 C and 105 C with R and C high, ss and ff at 1.62 V with R and C low, and tt at 1.62 V with R and C low. Every row that those runs measure is met at all eleven. The least margins are 13.8 dB of att_3m and 44.6 dB of image rejection at ss, 1.62 V, -40 C with R and C low, and 49.0 degrees of CMFB phase margin at ss, 1.98 V, -40 C with R and C high. The trim picks codes 4 to 13 there, so no corner or crossing reaches an end of the range. Of the runs at the fixed codes 0, 7 and 15, one fails: at tt with R and C low, code 15 puts the band above the 4 MHz sweep, so its -3 dB band cannot be measured (that corner trims to code 4).

The datasheet is doc/datasheet.md, with its curves doc/response.png, doc/rejection.png, doc/trim.png, doc/model_sweeps.png and doc/model_mismatch.png and the layout doc/layout_pole1.png. The model records (doc/model_sweeps.md, doc/model_mismatch.md and their plots) were made on revision 2296aab, before the receivers' folded sources and the integrating capacitors were changed (doc/failure_passband_tilt.md), and have not been made again on this circuit.

## Use

Two commands on a machine with the tools below:

    make run      # the filter at typical: the benches that have rows, side by side at tt, then a table
    make test     # the measurement code's tests, then the whole sign-off of every configuration (what CI runs)

Both install the Python packages of requirements.txt first, draw pole 1 (`make layout`), compile the Verilog-A model (`make model`) and the trim register for ngspice (`make rtl`). `make run` runs the benches side by side (`RUN_JOBS`, 7 by default). `.ci/run` calls `make test`. On a clean clone of revision 85807b1 with an empty HOME it took 30 minutes on 8 cores and 157 minutes of CPU time, and 72 minutes with 140 minutes of CPU time when held to 2 cores with taskset, which signoff follows in its number of parallel runs (user and system time of the whole job from /usr/bin/time, the model bench, the trim register's flow, the five planted faults and the configurations of poles 2 and 3 included). Revision 79f1fcc took 293 minutes of CPU time in the same job on an earlier machine; what made the difference has not been looked into.

Other targets, outside CI: `make crossings` (doc/crossings.md, CROSSING_JOBS runs at once, 3 by default), `make im3-mismatch` (IM3 at slow with 10 mismatch samples, doc/im3_mismatch.md), `make mixer-current` (the ac bench at tt with the mixer current 20% low and high), `make mismatch-doc` (doc/mismatch.md from the last sign-off run), `make model-sweeps` (doc/model_sweeps.md), `make model-mismatch` (1000 model samples, doc/model_mismatch.md), `make plots`, `make layout-png`, `make flow` and `make rtl-test` (the trim register's flow and testbenches alone), and single benches as `make ac`, `make gm` and so on.

## Tools

| Tool | Use |
| --- | --- |
| ngspice 45 | every simulation |
| signoff | the project's sign-off command (`signoff help`), installed on the machine image. It runs the benches at tt, slow and fast, the 30-sample mismatch run, DRC, LVS and extraction of the drawn core, and holds each figure to the specification |
| KLayout (the klayout Python module), Magic, netgen | drawing pole 1 (layout/bif_pole1.py) and, through signoff, its DRC, LVS and extraction |
| OpenVAF | compiling the Verilog-A model (model/) for ngspice |
| Icarus Verilog 13 | the trim register's testbench and reset test, and the register in the power-up run through ngspice's d_cosim |
| OpenROAD-flow-scripts ($FLOW_HOME) with OpenROAD and Yosys | the trim register through the stock sky130hd flow (flow/run.sh) |
| Python 3 with numpy, pytest, matplotlib | the measurement code in meas/, its tests, the plots |

sky130A is expected under $PDK_ROOT. The layout script runs on $PYTHON_EXE where it is set, and on python3 with the klayout module of requirements.txt otherwise.

## Files

| Folder | Contents |
| --- | --- |
| ip/ | The circuit, one block a file: bif_gm, bif_damp (tenth-scale cell), bif_cmfb, bif_receiver, bif_bias, bif_pole1..3 and the top bitimage_filter |
| layout/ | The klayout.db script that draws pole 1, the join of its schematic for LVS, and the PNG render |
| benches/ | Plain ngspice decks, with the shared mixer and load fixture |
| meas/ | The drivers that run the decks (bench.py) and the code that turns their tables into figures |
| model/ | The Verilog-A model of the cells, the CMFB amplifier's sense inputs and the receiver, and the model filter's netlist |
| rtl/ | The trim register bif_trim, its testbench and reset test (rtl/tb/) and their runner |
| flow/ | The trim register's OpenROAD flow: configuration, constraints, the script and its timing step |
| tests/ | pytest tests of meas/, of the well load of the block decks, of the reset test against broken copies of the trim register, and of a short tran run from a copy of the tree at a path with capital letters, with their own inputs and patches in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | The configurations of the filter, of the drawn pole 1 and of the undrawn poles 2 and 3, the locked limits and the pending list |
| crossings/ | The configuration of the crossing runs and the script that records them |
| doc/ | The datasheet, design notes, the design review, the headroom budget, the records of the runs outside CI and one note for each design failure |
