# Trim DAC ratios

## What failed

The first cut of the trim DAC made each stage's extra current with one device of scaled width beside the base device, all at one length. That gave, for example, 0.465/4 beside 4.8/4 for the factor r = 1.097, and 0.895/4 beside 2/4 for r^4 = 1.447. In an operating point at tt with code 7, the extra device of the r stage carried 0.21 times the base current instead of 0.097, and that of the r^4 stage 0.63 times instead of 0.45. The error was different at each corner (0.71 times at slow and 0.59 times at fast for the r^4 stage), so no resizing at tt could fix it.

The second cut used equal widths but switched every extra device with an NMOS in its drain, gated by the trim bit. At slow the steps at codes 12 to 15 fell as low as 1.9 %. With 4 um PMOS diodes, before they were widened, code 12 even gave less current than code 11.

## Cause

The kit's pfet_01v8 and nfet_01v8 scale their corner threshold shift by (0.028 x 7 / W + 0.972), so a 0.465 um device moves about 40 % more than a 4.8 um device from one corner to the next. Its BSIM narrow-width terms also differ, so the ratio of drain currents is not the ratio of widths even at tt.

The 4 um PMOS diodes also needed up to 1.44 V of VSG at slow, which left the NMOS outputs feeding them 0.18 V. In the PMOS stages the drain switch sits between the extra device and the next stage's NMOS diode, near 0.8 V at the high codes. At slow the NMOS switch then has about 0.8 V of gate drive with 0.8 V of source-to-body bias and does not turn on fully.

## Fix

- Every device within a stage has the same width. The ratios come from device counts and from lengths inside the one model bin of 8 to 20 um, for example 8/9 against 8/18.6 with five base devices for r.
- The PMOS units are 8 um wide, which keeps the NMOS outputs above 0.3 V at slow.
- The PMOS stages switch their extra device with a PMOS (8/0.5) in the source, driven by an inverted bit. The NMOS stages keep the drain switch, which sees a node below 0.4 V at slow.

benches/bias_trim.sp now gives steps of 8.3 to 10.5 % at tt, slow and fast, every one positive, and a ratio of code 15 to code 0 between 3.82 and 3.97 against 4.0.
