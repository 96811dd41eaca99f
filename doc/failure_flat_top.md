# Flat top stops the trim

## What failed

At ss, 1.98 V, -40 C with res and cap high, the ac bench stopped in its trim search with "the fitted top is not concave" (`signoff sim crossings/crossings.toml ac --corner ss_cold_high_vdd_rc_high --samples 0`). Every bench that trims runs the same search, so cmfb, gm, noise, im3, tran and nodes stop there too. At code 9 the I response is flat within 0.07 dB from 1.7 to 2.1 MHz, with a shoulder about 0.03 dB down near 1.8 MHz (code 10 has the same shoulder), and tilted (1.5 dB down at 1.5 MHz and 4.9 dB down at 2.5 MHz). At every code the points within 0.1 dB of the maximum span 375 to 515 kHz.

## Cause

The peak search fitted one parabola to every point within 0.1 dB of the maximum and took its vertex. On a flat or rippled top a parabola is a poor model of that window:

- at code 0 the fit came out convex, and pick_code() let that error stop the whole trim;
- at the other codes the fit was concave, but its vertex lay 40 to 130 kHz from the highest point (1.902 MHz against 1.969 MHz at code 9), so the trim would have picked on a wrong centre frequency.

## Fix

The centre frequency is the peak-gain frequency, so peak() now checks that the fitted vertex is at the top. The window fit stands where the response at its vertex is within 0.001 dB of the maximum, which on a parabolic top is a tenth of the window's half-width from the vertex. Otherwise the peak is the vertex of a parabola through the highest point and its two neighbours. A maximum within 0.1 dB of a sweep end is still no peak.

In the trim tables of `signoff sim signoff/bitimage_filter.toml ac --corner slow --samples 0` every code keeps its window fit except code 0, which the trim never picks, and `make run` gives the same fc at tt as before (1.9655 MHz at code 7), both on revision 9043a4c with the schematic pole 1. On the stored sweep of the failing crossing the trim now picks code 9, with its peak at 1.9687 MHz.

## Tests

| Case | Expected |
| --- | --- |
| Flat top with a 0.03 dB dip, the higher top on the left or on the right (tests/cases/flat_tops.txt) | the higher top, 1.756 or 2.074 MHz, within 0.5 kHz |
| Tilted flat top | 2.097 MHz within 0.5 kHz |
| The failing trim sweep (tests/cases/flat_top_trim/), codes in both orders | code 9, peak at 1.9687 MHz within 1 kHz |
| The same sweep with one table missing or one line garbled | MeasureError |
