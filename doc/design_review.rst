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
     - [[fault]] startup_sense_gate, caught by row startup (iref 6.9e-17 to 1.4e-7 uA over tt, slow and
       fast, fault check of the sign-off run).
   * - 23
     - Planted: one I-to-Q coupling cell of pole 3 with its inputs not crossed, so it couples with the
       wrong sign.
     - serious
     - tests/faults/pole3_coupling_uncrossed.patch.
     - [[fault]] pole3_coupling_uncrossed, caught by row model_gain (2.58 to 3.09 dB over tt, slow and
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
     - [[fault]] trim_reset_code, caught by row logic_bench (206 failed checks, fault check of the sign-off
       run); the tran bench also reads the reset code from the pins.
