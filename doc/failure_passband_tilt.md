# Passband tilt at low supply with R and C low

## What failed

At ff, 1.62 V, 105 C with R and C low, the trim picked code 6 (peak at 2.033 MHz) and att_3m was 11.94 dB against at least 12 dB. The peak lay 118 kHz below the middle of the -3 dB band, against 16 kHz at tt. At tt, 1.62 V with R and C low it was 11.20 dB. CI judged tt, slow and fast only, and the crossing runs had last been made before C2 and C3 were resized.

## Cause

Each node's own centre frequency is its coupling over its capacitance, so the top of the response tilts wherever C1 or C3 moves against C2/2. The nodes bench gives the ratios at 2 MHz (revision e0656e5, with pole 1 extracted, at the code that each corner trims to):

| Corner | C1/(C2/2) | C3/(C2/2) | Peak less band middle | att_3m |
| --- | --- | --- | --- | --- |
| tt | 1.000 | 0.999 | -16 kHz | 16.58 dB |
| tt, 1.98 V | 0.981 | 0.996 | +13 kHz | 17.49 dB |
| tt, 1.62 V | 1.052 | 1.007 | -71 kHz | 13.97 dB |
| tt, R and C low | 1.032 | 1.055 | -81 kHz | 14.04 dB |
| tt, 1.62 V, R and C low | 1.085 | 1.062 | -130 kHz | 11.20 dB |
| ff, 1.98 V, 105 C, R and C low (fast) | 0.997 | 1.046 | -24 kHz | 15.72 dB |
| ff, 1.62 V, 105 C, R and C low | 1.074 | 1.056 | -118 kHz | 11.94 dB |

Over nine such corners the offset fits -1090 kHz times the excess of C1/(C2/2) and -470 kHz times that of C3/(C2/2). Two things move the ratios:

- Supply. vcm follows the middle of the headroom window, 0.374 V at tt and 1.8 V, 0.287 V at 1.62 V. An operating point shows the drain charge (cdd) of a 64/8 nfet_01v8 load or folded source rising from 11.4 to 30.5 fF over that step. Node 1 carries the 6.75 folded sources of each receiver besides its cell loads, 2.6 times as many such devices per picofarad as node 2, so C1 grows fastest as the supply falls.
- R and C. The MIM capacitors are 38% of C1, 63% of C2 and 18% of C3, where the fixed 1 pF output loads hold much of C3. With R and C low the MIM is 11% smaller, and C3 and C1 grow against C2/2.

Both shifts add at 1.62 V with R and C low. The trim then puts the peak, not the band middle, near 2 MHz, and att_3m falls by about 4.4 dB for every 100 kHz that the peak lies above 2 MHz, so a code step of 5% decides much of the figure.

## Fix

The folded sources keep W/L = 8 but at L = 6 um (48/6) instead of 8 um. Their drain charge is 0.56 times as large (6.3 against 11.4 fF at tt) and their gds is within 3%. The capacitors are then set so that the ratios, which rise where the supply or the MIM is low, start below 1 at tt: C1 is 0.964 of C2/2 at tt (0.951 at 1.98 V, 0.998 at 1.62 V) and C3 is 0.978 of C2/2, with the MIM halves of C1, C2 and C3 at 5.97, 19.82 and 8.75 um square (nodes bench at tt with the supply at 1.62, 1.8 and 1.98 V). The peak then lies 49 kHz above the band middle at tt, which costs no row, and tt still trims to code 7.

Each attempt was judged at the crossings where the tilt is worst and against IM3 at slow, which must not worsen by more than 0.1 dB from -27.76 dBc (`signoff sim signoff/bitimage_filter.toml im3 --corner slow --samples 0`, extracted pole 1). att_3m is after the trim sweep; the last column is att_3m where the code sweep crosses 2.057 MHz, half a code step high, at the worst of the three crossings.

| Attempt | att_3m, ff, 1.62 V, 105 C, R and C low | att_3m, ss, 1.62 V, -40 C, R and C low | Worst at 2.057 MHz | IM3 at slow |
| --- | --- | --- | --- | --- |
| As found | 11.94 dB | 12.09 dB | 9.56 dB | -27.76 dBc |
| Folded sources 32/4, C1 = C2/2 | 15.50 dB | | | -27.08 dBc, left out |
| Folded sources 48/6, C1 = C2/2 | 15.87 dB | | | -27.73 dBc |
| C1 alone about 1.8% lighter | 15.99 dB | | | -27.90 dBc |
| Folded sources 48/6, C1 = 0.985 C2/2 | 15.60 dB | 11.36 dB | 10.87 dB | -27.69 dBc, left out |
| The same, C1 and C3 2% lighter | 14.74 dB | 15.12 dB | 12.13 dB | -27.60 dBc, left out |
| The same, C1 only 2.5% lighter | 15.14 dB | 15.47 dB | 11.89 dB | -24.71 dBc at code 11, left out |
| Folded sources 48/6, C1 = 0.985 C2/2, C2 2.2% heavier | 16.39 dB | 16.67 dB | 12.10 dB | -28.00 dBc, tt at code 6 |
| The same with every capacitor 2% heavier (kept) | 17.81 dB | 13.77 dB | 12.16 dB | -28.43 dBc |

The fourth row passed its own crossing but `make crossings` found ss, 1.62 V, -40 C with R and C low at 11.36 dB, where the circuit as found had held 12.09 dB only because its code landed at 2.000 MHz. The eighth left tt between codes 6 and 7, and trimmed it to code 6. Row att_3m_fast_low_vdd of signoff/bitimage_filter.toml now judges the first crossing in CI, and `make crossings` runs tt, 1.62 V with R and C low as well.

On revision c6dc9c0 the sign-off run gives 17.8 dB on that row and 17.1 dB or more at tt, slow and fast, and `make crossings` gives 13.8 dB or more at all eleven crossings (least at ss, 1.62 V, -40 C, R and C low), with IM3 at slow at -28.4 dBc.
The common-mode loops, which the folded sources and the ballast of every node load, keep 47.1 degrees at ff, 1.98 V, -40 C with R and C low, where they are fastest (node 3; `signoff sim signoff/bitimage_filter.toml cmfb --corner fast --at temp=-40 --samples 0` on revision c6dc9c0).
