Design review
=============

The plan was reviewed once, before any circuit existed, by reviewers who had no part in it. They worked
concrete cases through the plan and its node equations and reported ten faults, each with a failing case.
The table keeps each fault, its fix, and the test or run that now covers it. Figures are from the sign-off
run named in the README (schematic, after trim).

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
       The peak current is met. The flatness over plus and minus 0.2 V is 1.6% at tt against the 1%
       budget, and stays open.
   * - 2
     - pfet_01v8 has a threshold of 1.14 V at slow, so the stack needs 1.80 V against 1.62 V.
     - fatal
     - Forward bias on the cells' n-well (vnw), weak or moderate inversion sources and loads, vcm from a
       replica in the middle of the window.
     - gm bench at slow with slow's code, printing the least VDS - VDSAT of each device kind with the nodes
       at vcm plus and minus 0.10 V (all positive). The im3 bench at slow fails (see finding 3), because
       the loads near the bottom of the window and the sources near its top compress the two-tone signal.
       The cmfb bench runs at slow.
   * - 3
     - The coupling cells multiply the filter's IM3 to 7.7 times one cell's, -30.8 dBc at 2.5 uA.
     - fatal
     - IB of 3.4 uA per side, cell budget of -55 dBc with two 100 mV tones.
     - gm bench im3_dbc at every corner (met at tt and slow). im3 bench at tt and slow: met at tt
       (-37.8 dBc), missed at slow (-17.2 dBc), listed in signoff/pending.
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
       receivers, sources and loads in place (51 to 84 degrees).
   * - 7
     - A lead of 0.36 degrees of g at 2 MHz moves the peak by 3.8% from a model without phase.
     - serious
     - Phase budget of 0.2 degrees, source nodes balanced by the input devices' gate area.
     - gm bench printing the phase at 1.5, 2 and 2.5 MHz at every corner (0.09 degrees at tt, 0.21 at slow),
       and nodes bench printing the phase of g in the filter. The budget is exceeded at slow. The model's phase term comes with the model.
   * - 8
     - A 0.7% cell match needs large devices whose capacitance gives the lead of finding 7.
     - serious
     - Cell gm sigma of about 2%, every cell its own instance.
     - ac bench with 30 fixed-seed samples at tt (row irr_mismatch), worst 43.8 dB against 30 dB. The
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
