Design review
=============

The plan was reviewed once, before any circuit existed, by reviewers who had no part in it. They worked
concrete cases through the plan and its node equations and reported ten faults, each with a failing case.
The table keeps each fault, its fix, and the test or run that now covers it. Figures are from the sign-off
run named in the README (after trim, with pole 1 extracted).

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 40

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its status
   * - 1
     - Triode devices in series with their midpoint on the well clip the cell at IB/(1+K), 0.36 uA at
       2.5 uA and K = 6.
     - fatal
     - Two triode devices in parallel between the sources, each gated by one input (bif_gm).
     - gm bench at every corner: DC sweep over plus and minus 0.3 V, printing g_flat_pct and ipeak_ua.
       The peak current is met. The flatness over plus and minus 0.2 V is 1.4% at tt against the 1%
       budget, and stays open.
   * - 2
     - pfet_01v8 has a threshold of 1.14 V at slow, so the stack needs 1.80 V against 1.62 V.
     - fatal
     - Forward bias on the cells' n-well (vnw), weak or moderate inversion sources and loads, vcm from a
       replica in the middle of the window.
     - gm bench at slow with slow's code, printing the least VDS - VDSAT of each device kind with the nodes
       at vcm plus and minus 0.10 V (all positive). The im3 bench at slow fails (see cases 3, 11 and 12),
       because the loads near the bottom of the window and the sources near its top compress the two-tone
       signal. The cmfb bench runs at slow.
   * - 3
     - The coupling cells multiply the filter's IM3 to 7.7 times one cell's, -30.8 dBc at 2.5 uA.
     - fatal
     - IB of 3.4 uA per side, cell budget of -55 dBc with two 100 mV tones.
     - gm bench im3_dbc at every corner (met at tt and slow). im3 bench at tt and slow: met at tt
       (-37.9 dBc), missed at slow (-25.1 dBc), listed in signoff/pending.
   * - 4
     - A flat top and the fixed 1 pF load push the peak 170 to 190 kHz off the band middle at slow.
     - fatal
     - Loss on node 2. The loads' own output conductance gives 0.25 g at tt and 0.5 g at slow, more than
       the planned 0.1 g, so the tenth-scale cell there is wired with crossed inputs and takes 0.13 g
       away. The terminations are retuned to a unit cell less two such cells.
     - ac bench at every corner, printing peak_offset_khz beside att_3m_db, and nodes bench printing the
       loss of each node in units of g.
   * - 5
     - The trim range and steps of a linear DAC from code 8 miss the corners, and an NMOS core loses 17% cold.
     - fatal
     - PMOS beta multiplier, geometric DAC 0.40 I0 4^(code/15), typical code 7, ends of range reported.
     - ac bench printing trim_code at every corner, and dac bench printing the steps and the range at every
       corner. The runs at the crossings with codes 0, 7 and 15 have not been made yet.
   * - 6
     - One CMFB design cannot hold 45 degrees on every node.
     - serious
     - Compensation per node by its own load: the CMFB output is high-impedance and the gate capacitance
       of the loads on vctl is the dominant pole. The 1 pF ballast capacitors on nodes 1 and 2 are kept.
     - cmfb bench at every corner, breaking all six loops by voltage and current injection with the
       receivers, sources and loads in place (61 to 88 degrees, and 53 to 90 at the crossings).
   * - 7
     - A lead of 0.36 degrees of g at 2 MHz moves the peak by 3.8% from a model without phase.
     - serious
     - Phase budget of 0.2 degrees, source nodes balanced by the input devices' gate area.
     - gm bench printing the phase at 1.5, 2 and 2.5 MHz at every corner (0.11 degrees at tt, 0.18 at slow),
       and nodes bench printing the phase of g in the filter. The model's phase term comes with the model.
   * - 8
     - A 0.7% cell match needs large devices whose capacitance gives the lead of finding 7.
     - serious
     - Cell gm sigma of about 2%, every cell its own instance.
     - ac bench with 30 fixed-seed samples at tt (row irr_mismatch), worst 43.6 dB against 30 dB. The
       1000-sample model run comes with the model.
   * - 9
     - A fixed im3 drive reads 1.8 to 2.6 dB optimistic at slow.
     - serious
     - Each tone is set from the transimpedance measured at that corner and code, then from the tone
       levels of the last transient. The measurement fails outside 100 mV plus or minus 2%.
     - im3 bench, and tests/test_spectrum.py with a 90 mV record, which must fail.
   * - 10
     - The peak fit is ill-conditioned on a flat top, and far codes peak on a sweep end.
     - serious
     - Full-precision data, least-squares parabola over the points within 0.1 dB of the maximum, no peak
       on a sweep end.
     - tests/test_response.py: flat top with a known tilt, exact ties, a maximum on either end (must fail).

Second review and later findings
--------------------------------

A second reading of the plan, again with nothing simulated, found case 11. Cases 12 to 21 were found
later in the circuits, the benches, the model and the measurement code, each worked out from the netlists
and a short run. Cases 22 to 25 are slips planted in copies of the project, one in the bias, one in a
coupling cell, one in the layout of pole 1 and one in the trim register, to show that the sign-off
catches them. Each has its test or run, and a figure from another run than the sign-off names it.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 40

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its status
   * - 11
     - The headroom and IM3 budgets at slow assume different overdrives. The cell's IM3 needs IB/g of
       0.7 V, so U = 0.20 V at alpha = 3.5, not the 0.13 V of the headroom budget, and the vcm window at
       slow shrinks from 0.18 to 0.27 V to 0.18 to 0.20 V.
     - fatal
     - Well forward bias at half the input's VSG from a second replica stack (0.58 V at slow, held near
       0.38 V at fast by the junctions' own current), beta ratio kept at 9.1. This wins about 50 mV at slow,
       which is not enough (doc/headroom.md).
     - im3 bench at slow and tt (row im3), printing tones, IM3 and common-mode ripple of every node and
       the least saturation margin of the sources and loads over the window; gm bench margins at every
       corner. Still open at slow (-25.1 dBc), listed in signoff/pending with three recorded attempts.
   * - 12
     - The im3 bench at slow gives -17.2 dBc. Node 1 swings 1.4 to 1.6 times the output, and 12 to 24 mV
       of common-mode ripple at 100 kHz and 4 MHz rides on every node.
     - fatal
     - Diagnosis: the loads' output conductance rises from 0.5 to 5 uS between 0.2 and 0.1 V of VDS at
       slow, against g = 5.7 uS, so the nodes carry a conductance that moves with the signal even while
       every device is in saturation. See case 11 for the fix tried. A slower CMFB amplifier (case 18)
       gave 3 dB more.
     - The compression figures of the im3 bench (doc/headroom.md), and `make im3-mismatch`, 10 fixed-seed
       samples at slow (doc/im3_mismatch.md). Open.
   * - 13
     - On a flat or rippled top (ss, 1.98 V, -40 C, R and C high) the peak fit is convex at code 0, which
       stopped the trim, and 40 to 130 kHz off the highest point at the other codes. A rippled top with two
       separate maxima stopped the trim too.
     - fatal
     - The window fit stands only where its vertex is at the top, otherwise a parabola through the highest
       point and its neighbours. Of two separate maxima the higher is the peak, and a code with two equal
       ones is passed over by the trim.
     - tests/test_trim.py (the stored sweep of the failing crossing: code 9, 1.9687 MHz),
       tests/test_response.py (0.03 dB dip with the higher top on either side, tilted flat top, two
       separate maxima in both orders, tied maxima).
   * - 14
     - The noise bench referred the output noise to the quadrature drive, in which the I and Q inputs add
       in phase, and read 4.26 instead of 6.03 pA/rtHz at tt.
     - serious
     - Noise referred to one input pair with both pairs noisy and independent, through
       sqrt(abs(Z_II)^2 + abs(Z_QI)^2).
     - noise bench at every corner (stretch row, now missed at 6.3 to 7.0 pA/rtHz);
       tests/test_response.py input_noise cases with unequal transimpedances in both orders.
   * - 15
     - The gm bench biased its load reference at VDS = 0.66 V and held the outputs from the bias's own vcm,
       so it read vcm 20 mV high and the load margin at slow 15 mV optimistic.
     - serious
     - The reference cell sits at vcm under its own bif_cmfb, and the bench drives and holds from a
       buffered copy of vcm.
     - gm bench at every corner, printing reference_offset_mv (under 1 mV) and the margins of
       doc/headroom.md.
   * - 16
     - The fixture fed 13.3 uA net into each pin instead of the 20 uA that the datasheet states, because
       the 200 kohm returned to ground.
     - serious
     - The 200 kohm returns to the pin's DC level, and the folded sources are centred on 20 uA.
     - Every bench through benches/fixture.sp; `make mixer-current`, the ac bench at tt with 16 and
       24 uA (datasheet).
   * - 17
     - The drawn pole 1 ran its cells at 8% more current than the schematic cells (two 6 um fingers bin
       apart from a 12 um device), and its node 1 carried 300 fF of wiring per side against 20 fF
       estimated. The trim then needed the last code at slow.
     - serious
     - nf=2 on every copy of the source and load, as drawn; C1 resized from the nodes bench with the
       extracted core.
     - nodes bench at tt (C1 = 1.515 pF, C3 = 1.502 pF, couplings 4.00, 8.00, 4.00 g); LVS of bif_pole1; ac bench on
       the extracted core at every corner.
   * - 18
     - With the deeper well bias, node 3's common-mode loop fell to 45 degrees at fast and to 44.9 degrees
       at the crossing ss, 1.98 V, -40 C, R and C high. Adding capacitance to the node or to its load line
       made it worse.
     - serious
     - The CMFB degeneration devices are 20 um long instead of 16 um, so the amplifier is slower against
       the loads; the leakage of the wells no longer reaches vcm (second replica stack).
     - cmfb bench at every corner (row cmfb_pm, 61.1 degrees at fast) and at the crossings (52.8 degrees
       at ss, 1.98 V, -40 C), doc/crossings.md.
   * - 19
     - At ff, 1.62 V, 105 C with R and C high the trim reaches its last code and the peak transimpedance
       is 92.3 dBohm against 94 dBohm. g is 1.3 times that of tt and the loads lose 5.7 dB more when hot.
     - serious
     - None yet. It needs a wider trim range or less node loss when hot at low supply.
     - `make crossings` (doc/crossings.md). Open, listed in signoff/pending.
   * - 20
     - At fast the coupling terms of the whole filter are 2.6% below the g of the gm deck's single cell,
       because vnw carries the junction current of every cell in the filter (0.30 V of forward bias against
       0.38 V in the gm deck). A model fed from the single cell then puts fc 1.6% high.
     - minor
     - None needed against the 3% row. doc/model.md gives the cause.
     - model bench at every corner (rows model_fc and model_gain): 0.14, 0.21 and 1.57% and 0.045, 0.035
       and 0.14 dB at tt, slow and fast.
   * - 21
     - Icarus under d_cosim runs one analysis per ngspice session. The image transient after `reset` ran
       with every trim pin at 0 V and no error, and a missing compiled register gave the same.
     - serious
     - One transient per ngspice run; the bench checks the build and reads the register's code from the
       pins before and after the bus write (doc/failure_cosim_one_analysis.md).
     - tran bench at tt (row main_tt, with the register in the run); tests/test_tran_register.py.
   * - 22
     - Planted: the bias start-up sense device gated from gp instead of nb, a wiring slip that leaves the
       beta multiplier in its zero-current state.
     - fatal
     - tests/faults/startup_sense_gate.patch, applied to a copy by the sign-off.
     - [[fault]] startup_sense_gate, caught by row startup (iref 1.3e-16 to 2.8e-7 uA over tt, slow and
       fast, fault check of the sign-off run).
   * - 23
     - Planted: one I-to-Q coupling cell of pole 3 with its inputs not crossed, so it couples with the
       wrong sign.
     - serious
     - tests/faults/pole3_coupling_uncrossed.patch.
     - [[fault]] pole3_coupling_uncrossed, caught by row model_gain (3.29 to 4.84 dB over tt, slow and
       fast, fault check of the sign-off run); the model keeps the ladder of the plan.
   * - 24
     - Planted: the bottom-plate lane of two C1 halves run to their top-plate trunk in the layout script,
       which stays DRC clean and removes half of C1.
     - fatal
     - tests/faults/pole1_c1_lane.patch.
     - [[fault]] c1_lane in signoff/bif_pole1.toml, caught by LVS in the fault check of the sign-off run
       (6 MIM capacitors in the layout against 8).
   * - 25
     - Planted: the trim register resets to code 8 instead of the typical code 7.
     - serious
     - tests/faults/trim_reset_code.patch.
     - [[fault]] trim_reset_code, caught by row logic_bench (215 failed checks, fault check of the sign-off
       run); the tran bench also reads the reset code from the pins.

Review of the drawn filter at 1.62 V
------------------------------------

The drawn filter met every binding row but IM3 at slow. Runs at 1.62 V with R and C high then found the
cases 26 to 29, and trial copies of the blocks the cases 30 to 32. The revision that answers them (a wider
unit cell at beta ratio 8, twice as wide sources and loads, node 1's folded sources on its CMFB line and
the trim recentred) was reviewed once more on the specification and the revised plan alone, which gave
the cases 39 to 47. Cases 33 to 38 were found while building it. "Crossings run" is `make crossings` on
this revision (doc/crossings.md), on the schematic of every block; "sign-off run" is the one that the README
names, with pole 1 extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 40

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its status
   * - 26
     - At slow (ss, 1.62 V, -40 C, R and C high) IM3 is -25.1 dBc at code 14. The trim buys g with current,
       so U and VSG rise wherever g must rise, and the stack's window closes.
     - fatal
     - Unit cell 1.7 times as wide at beta ratio 8 (input 7.14/1.85, triode 1.93/4), sources 24/2 and
       loads 64/8, every vbp-mirrored PMOS twice as wide. IB at slow falls from 4.1 to 2.49 uA for the
       same g, and the loads and sources gain 50 to 100 mV of margin.
     - im3 bench at slow and tt (row im3), sign-off run: -27.8 dBc at slow, -44.2 dBc at tt. Still open
       at slow after three recorded attempts, listed in signoff/pending (doc/headroom.md).
   * - 27
     - At fs, 1.62 V, -40 C with R and C high IM3 is -27.7 dBc at code 13.
     - serious
     - As case 26. IM3 is specified at tt and slow only, so this corner keeps the rows of the ac bench.
     - Crossings run, fs_cold_rc_high: code 12, fc 1.989 MHz, 98.3 dBohm, irr_band 46.6 dB, att_3m 17.4 dB.
   * - 28
     - At ff, 1.62 V, 105 C with R and C high the trim reaches code 15 and the peak transimpedance is
       92.3 dBohm; IM3 there is -11.8 dBc.
     - serious
     - The wider cell buys g with less current, and the DAC base is set so that this corner trims inside the
       range.
     - Crossings run, ff_hot_rc_high: code 12, fc 1.964 MHz, 98.3 dBohm, irr_band 46.6 dB.
   * - 29
     - At sf, 1.62 V, 105 C with R and C high the trim reaches code 15 with fc 1.838 MHz, 86.4 dBohm and
       irr_min 38.97 dB, three binding rows missed.
     - fatal
     - As case 28.
     - Crossings run, sf_hot_rc_high: code 13, fc 1.978 MHz, 97.2 dBohm, irr_band 45.1 dB.
   * - 30
     - Trial copy with the cell 1.4 times as wide: fast trims to code 0, the end of the range.
     - serious
     - The diode that the DAC feeds is 1.52 times as wide as the cell bias copies, which moves every code
       up by about four; the 4:1 span is kept, since the wider cell moves g by 5 to 6% a code.
     - ac bench at tt, slow and fast (sign-off run: codes 7, 12, 3) and at the ten
       crossings (crossings run: codes 4 to 13). No corner trims to code 0 or 15.
   * - 31
     - Trial copy with node 1 at half impedance: node 1 is cleaner (-55 dBc) but the output stays at
       -27.7 dBc, for 12 more cells.
     - minor
     - Not built. The output carries the specified swing whatever the scaling of node 1.
     - Trial run recorded in doc/headroom.md.
   * - 32
     - Trial copy with every vbp-mirrored PMOS twice as wide and 64/8 loads: -30.8 dBc at slow and
       -44.3 dBc at tt, with 9 to 13 mV of common-mode ripple at the 100 kHz beat.
     - serious
     - Kept as the basis of case 26.
     - As case 26.
   * - 33
     - A device in saturation by VDS - VDSAT can still carry a conductance that moves with the signal
       (a 32/8 load at slow: 5.8 uS at VDS 0.10 V against g = 5.6 uS).
     - serious
     - The window is budgeted in conductance as well as in volts.
     - im3 bench prints the largest gds of the loads and sources of every node and gds_over_g_worst
       (sign-off run, slow: 0.65 uS at most, gds_over_g_worst 0.103); gm bench prints gds_max_us_source and gds_max_us_load. tests/test_bench.py checks the reading of both.
   * - 34
     - Node 1's loads ran 16% hot at slow (26% with the wider cell), because the receiver's fixed sinks
       follow the core current I0 while the mixer's current does not.
     - serious
     - Every folded source of node 1 is on the node 1 CMFB line (6.75 copies of the load), and the vbn
       line is removed. Sinking the mixer's DC at the pins instead was tried, see case 36.
     - Operating point at code 13 at slow (schematic): node 1's loads within 5% of IB. ac bench at every
       corner and crossing; cmfb bench (row cmfb_pm).
   * - 35
     - The supply current row was taken at the fixed code 7, not at the code tt trims to.
     - minor
     - The idd bench is a command bench that runs its own trim sweep first.
     - idd bench (row idd), sign-off run: 235 uA at code 7; tests/test_bench.py reads the printed
       figure and refuses a missing or garbled one.
   * - 36
     - With the mixer's DC sunk at the pins, the common-gate device keeps 4 to 11 uA, its input resistance
       swings with the signal, and IM3 at slow falls to -25.5 and -26.3 dBc (against -31.5 dBc).
     - serious
     - Not built. The common-gate device keeps the whole mixer current (doc/failure_receiver_pin_sink.md).
     - Trial runs recorded in doc/failure_receiver_pin_sink.md and doc/headroom.md.
   * - 37
     - The input pair in two 3.57 um fingers falls in another model bin: cell IM3 -48 dBc and 0.26 degrees of
       phase at slow.
     - serious
     - One 7.14 um finger, in the schematic and the layout (doc/failure_input_fingers.md).
     - gm bench at tt, slow and fast (`signoff sim signoff/bitimage_filter.toml gm --corner tt,slow,fast --samples 0`, this revision): cell IM3 -58.8, -66.8 and -61.1 dBc, phase 0.06, 0.08 and 0.00 degrees.
   * - 38
     - With the wider loads the loss of node 2 fell to 0.075 g, the top went flat at ss, 1.98 V, -40 C and at
       tt with R and C high, and the trim left att_3m at 8.1 and 11.5 dB there.
     - fatal
     - The crossed tenth-scale cell on node 2 is removed, so the loads' own 0.2 g damps the top.
     - Crossings run, ss_cold_high_vdd_rc_high and tt_rc_high: att_3m 20.0 and 19.1 dB; nodes deck at tt, extracted
       (in the model bench of revision ae77876, the last that ran it): node 2 loss 0.199 g.
   * - 39
     - Second review: IM3 at slow still misses with the revised cell (-29.6 dBc on a trial copy).
     - fatal
     - Three recorded attempts (common-mode feed-forward, beta ratio and width sweep, vcm, load width and
       well bias); none closes the row.
     - As case 26: listed in signoff/pending with the best figure and the attempts.
   * - 40
     - Second review: the IM3 budget counts the cell alone; the loads' exponential gds at the swing extremes
       gives -38 to -42 dBc by itself, and the even-order part feeds the 100 kHz ripple.
     - serious
     - The benches print gds against g (case 33). vcm 18 mV higher, as proposed, was tried (attempt 3) and
       gave no gain: -30.4 against -31.5 dBc.
     - im3 bench figures most_gds_* and gds_over_g_worst; attempt 3 in doc/headroom.md.
   * - 41
     - Second review: the trim at the 1.62 V crossings was not shown for the new cell.
     - serious
     - Crossings at sf and fs, -40 C and 105 C, R and C high, added to crossings/crossings.toml.
     - Crossings run at ten corners: codes 4 to 13, every row of the ac bench met (doc/crossings.md).
   * - 42
     - Second review: the forward-biased wells may leak at 105 C.
     - serious
     - The ac bench prints the current that the wells return through the well divider (well_ua). The
       vertical PNP of the forward-biased source junctions is not in the kit's pfet_01v8 model, so the
       substrate current is not simulated.
     - ac bench, sign-off run: well_ua 0.89 uA at fast; crossings run: 0.79 to 1.20 uA at 105 C.
   * - 43
     - Second review: with 200 kohm to ground at each pin the common-gate device carries only 13 to 14 uA, and
       most folded sources are on a fixed line.
     - serious
     - The fixture returns each pin's 200 kohm to the pins' own DC level (benches/fixture.sp), so the mixer's
       20 uA reaches the pin net. Every folded source is on the node 1 CMFB line (case 34).
     - ac bench operating point (pin_v) and cmfb bench, sign-off run.
   * - 44
     - Second review: with node 1 at half impedance there are 56 cells and the power budget closes only at
       IB of 3.42 uA or less.
     - serious
     - Node 1 is not scaled (case 31): 44 unit cells and four tenth-scale cells, IB 2.25 uA at tt.
     - idd bench at the trimmed code (case 35).
   * - 45
     - Second review: an ideal 20 uA pin source back-powers the filter during the supply ramp.
     - minor
     - The fixture's feed already follows the supply and falls off within 50 mV of vdd, as a mixer's PMOS
       output would.
     - startup and tran benches (rows startup and main_tt), sign-off run.
   * - 46
     - Second review: the DAC's span with tt at code 7 runs from -48% to +110%, not plus or minus 60%.
     - minor
     - No change. Plus or minus 60% is a 4:1 span of current (0.4 to 1.6), which the geometric DAC keeps,
       centred on a log scale so that every step moves g alike.
     - dac bench at every corner (range_ratio) and the trim codes of case 30.
   * - 47
     - Second review: the headroom table used the old overdrive and widths.
     - minor
     - doc/headroom.md is redone from the runs of this revision.
     - gm bench at tt, slow and fast (`signoff sim signoff/bitimage_filter.toml gm --corner tt,slow,fast --samples 0`, this revision), margins and gds in doc/headroom.md.

Review of the drawn pole 1
--------------------------

A review of the built GDS of pole 1 found that its core was not common-centroid and that its I and Q
halves were wired differently. The core is now drawn from a floorplan table (doc/layout_pole1.md): every
matched group is a cross-quad about the array centre, with I and Q mirrored about a central trunk channel.
"Balance bench" is the command bench balance of signoff/bitimage_filter.toml, which reads the group
centroids from the GDS of `make layout` (GDS property 1 names the netlist instance of each placed cell)
and the couplings from the extracted netlist of the run; "sign-off run" is the one that the README names.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 40

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its status
   * - 48
     - The centroid of the I terminations and main cells lies 138.4 um from that of the Q ones.
     - serious
     - xterm_i and xmain_i2 at the two ends of one diagonal of a cross-quad, xterm_q and xmain_q2 on the
       other.
     - Balance bench, row balance_centroid (offset_term_main_um): 0 um, met.
   * - 49
     - The six full-size I cells lie 19.25 um above the Q cells.
     - serious
     - Every group of full-size cells is a cross-quad over a column pair and the two unit rows.
     - Balance bench, offset_term_main_um and offset_couple_um: 0 um, met.
   * - 50
     - The two CMFB amplifiers are stacked 45.1 um apart.
     - serious
     - Each amplifier is drawn as two half-columns of equal devices, one above and one below the unit rows,
       crossed between I and Q.
     - Balance bench, offset_cmfb_um: 0 um, met.
   * - 51
     - Dummies are one finger at each strip end, at unequal distances from the devices they guard.
     - minor
     - Every band of every cell ends in a body-tied dummy of its neighbour's size, the same on both sides.
       It shares the diffusion where the strip ends on its body net (gm sources and loads). At strips that
       end on a signal or source node (input, triode, CMFB sense and degeneration strips) the dummy stands
       one strip gap away: a dummy abutted there has its drain and source on that node, which LVS keeps as
       a device unless the block netlists hold it too.
     - Not closed: listed in signoff/pending (bif_pole1_signal_dummies). LVS of the abutted version was
       run once and failed (233 devices drawn against 140 in the schematic of those bands).
   * - 52
     - Pairs with two fingers are drawn AABB, so the load's p and n centroids are 16.9 um apart.
     - serious
     - gm sources and loads AABBBBAA, CMFB tails ABBA. Each device keeps its total width (24, 64 and 8.4 um
       in the extraction).
     - LVS of the sign-off run (176 devices match). The device-level p/n centroids are not printed by a
       bench; the balance bench prints the p/n difference of node 1's wiring (n1_pn_pct).
   * - 53
     - I and Q are wired differently: n1qn to vbp 8.09 fF against n1in to vbp 0.18 fF, vctl_i to vbp
       12.8 fF against vctl_q to vbp 0.13 fF.
     - serious
     - I trunks left of the axis and their Q twins at the mirror position, tracks the full row width, the
       capacitor lanes mirrored.
     - Balance bench, rows balance_node1 (node 1 I against Q, at most 0.1 %) and balance_coupling (every
       signal-to-bias coupling within 1 fF of its mirror).
   * - 54
     - The wire estimates of nodes 2 and 3 (30 and 20 fF a side) are far below the extraction's figure for
       the same wiring.
     - serious
     - Rescaled from node 1's extracted wiring per unit column (23.6 fF a side): 378 fF a side for node 3
       and 425 fF for node 2, split as on node 1 between the other side and vss. C2 and C3 are resized
       from the nodes bench so that C1 = C3 = C2/2 at tt.
     - nodes bench at tt (`signoff sim signoff/bitimage_filter.toml nodes --corner tt --samples 0`,
       revision d15ce2f): C1 1.538, C2 3.076 and C3 1.537 pF. Every row of the sign-off run. The ac and cmfb
       benches at the other three corners where the window closes (`signoff sim crossings/crossings.toml ac cmfb
       --corner fs_cold_rc_high,ff_hot_rc_high,sf_hot_rc_high --samples 0`, revision ae77876): every row met,
       code 12 at all three, fc 1.961 to 2.037 MHz, irr_band at least 45.6 dB, main_gain at least 97.8 dBohm.
   * - 55
     - layout/bif_pole1.py is 912 lines, a small router and a netlist-driven generator.
     - minor
     - The script is rewritten around floorplan, track and cell tables, one strip function, MIM and tap
       functions, with no router. It is 691 lines, not a few hundred.
     - Partly closed. The script stops with a message when ip/ no longer fits its tables (tried on copies
       of ip/ with a missing instance, an extra device, unequal pair sizes, a broken chain).
   * - 56
     - No tap ring round the forward-biased wells.
     - minor
     - A p-tap ring on vss round the core, tied to the vss shield tracks.
     - DRC (KLayout and Magic) and LVS of the sign-off run.

Review of the model and its tests
---------------------------------

A review read the model's code and ran the tests, and found that several rows could not fail for the
reason they exist. "Model bench" is the command bench model of signoff/bitimage_filter.toml; "sign-off run"
is the one that the README names.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 40

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its status
   * - 57
     - The model's node capacitance and loss were the filter's own nodes-deck diagonal less the model's
       parts, so the MIM capacitance, gout and cin cancelled: with c_mim fixed at 100 fF the model rows
       were unchanged (0.138 / 0.209 / 1.571 %).
     - serious
     - Every node is built from block decks (doc/model.md): the unit cell from the gm deck, the
       tenth-scale cell, the CMFB amplifier's sense inputs, the receiver's outputs, the integrating and
       ballast capacitors from benches/model_blocks.sp, the wires from the sections' netlists (pole 1
       extracted) and the loads from the fixture. The nodes deck is no longer read. bif_node_va is
       replaced by bif_cmfb_va, whose parameters are bounded from [0:inf).
     - tests/test_model.py, test_a_tenth_larger_mim_capacitance_moves_the_centre_frequency: with the
       committed block logs of tt (tests/cases/), every MIM figure 10% larger lowers the model's fc by
       3.5%. Model bench, sign-off run: model_fc 0.17 / 0.96 / 1.14 %, model_gain 0.25 / 0.32 / 0.25 dB
       at tt, slow and fast, both met.
   * - 58
     - gain_err compared the peak only: at fast the model was +1.77 dB off at 2.5 MHz and -0.81 dB at
       1.5 MHz.
     - serious
     - gain_err_db is the largest difference of the signal gain over 1.5 to 2.5 MHz, the worse of I and Q.
       The bench also prints peak_err_db and irr_min_err_db (the least image rejection over the band).
     - tests/test_model.py, test_band_gain_error_* (a known tilt in both orders, a sweep short of the
       band). Model bench, sign-off run: gain_err_db 0.25 / 0.32 / 0.25 dB, irr_min_err_db 0.42 / 0.20 /
       0.48 dB at tt, slow and fast.
   * - 59
     - The gm deck biased the well unlike the filter: with one cell on vnw the wells were forward biased by
       0.35 V at fast against 0.27 V in the filter, and g was 1.6% high.
     - serious
     - benches/well_load.sp stands for the filter's other cells at rest, widths, fingers and junctions
       scaled by their count, in the gm deck and in benches/model_blocks.sp.
     - tests/test_well_load.py (the scaled devices and the counts against ip/). The gm deck of the model
       bench, sign-off run: well_forward_v 0.448 / 0.545 / 0.274 V at tt, slow and fast, against 0.448 and
       0.275 V in operating points of the whole filter at tt and fast (doc/model.md).
   * - 60
     - The model's planted fault moved no model figure.
     - moderate
     - [[fault]] model_c2_read (tests/faults/model_c2_read.patch): the model reads each half of C2 from the
       blocks deck's C3 capacitor.
     - Fault check of the sign-off run, where the fault named row model_fc: caught at fast only (3.84%),
       while gain_err_db was 6.7 to 7.6 dB at every corner. The fault now names row model_gain, and the
       fault check of revision 79f1fcc catches it there at all three corners (6.67 to 7.55 dB).
   * - 61
     - The model's mismatch spread was taken at code 7 while tt trimmed to 8.
     - minor
     - `make model-mismatch` runs the model bench first and takes the spread of the blocks at its trim code
       (`--at code=N`).
     - `make model-mismatch` on revision 2296aab (doc/model_mismatch.md): tt trims to 7, the spread taken
       there.
   * - 62
     - A table cut at a row boundary passed the parser.
     - moderate
     - read_table requires the row count of a sweep (from the deck's own analysis line) or the stop time of
       a transient, and every caller states it.
     - tests/test_table.py: short_cut.txt and tran_signal_cut.txt must fail, off-by-one counts must fail,
       counts of every bench deck checked against ngspice on small decks.
   * - 63
     - The reset test never released reset, so a register that ignores reset passed it.
     - serious
     - The reset testbench releases reset, checks the first loads after release and the hold without a
       write.
     - tests/test_rtl_reset.py: three broken copies of the register (ignores reset, loads without write
       enable, drops the first write) must fail, the register itself must pass.
   * - 64
     - `make run` from a clone whose path has a capital letter failed in the tran bench ("mismatched
       XSPICE/co-simulator input counts: 7/0"): ngspice lower-cases the string arguments of a .model line.
     - serious
     - The tran bench copies the compiled register into its run folder and the deck names it by that
       relative, lower-case path (doc/failure_cosim_path.md).
     - tests/test_tran_clone.py runs the tran deck for 3.2 us from a copy of the tree at a path ending in
       Clone and reads the reset and the written code on the pins. tran bench of the sign-off run: main_tt
       53.0 dB.
   * - 65
     - att_3m 11.94 dB at ff, 1.62 V, 105 C, R and C low: C1 and C3 grew against C2/2.
     - serious
     - Folded sources 48/6; C1 and C3 below C2/2 at tt (doc/failure_passband_tilt.md).
     - Row att_3m_fast_low_vdd, sign-off run of c6dc9c0: 17.8 dB.
   * - 66
     - Datasheet claimed settling microseconds after power-up, and omitted that the trim holds at one
       supply only.
     - moderate
     - Settling times stated; retrim when the supply changes.
     - powerup bench; ac_code at the supply ends (c6dc9c0).
