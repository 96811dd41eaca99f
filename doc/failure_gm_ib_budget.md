# IB budget and the definition of g

## What failed

The first sizing of bif_gm aimed at g = 5 uS read as the differential output current over the differential input voltage, i(outp) - i(outn) per volt. With the plan's IB = 3.5 uA and a beta ratio of 6 to 10 no cell came near it: a 4/1 input pair with 0.5/1 triode devices gave 14.4 uS, and ratios from 19 to 150 that did reach 5 uS pinched the triode device whose gate rises before 0.2 V of input, with two-tone IM3 of only -40 to -48 dBc. The cell that met its linearity and headroom then ran at IB = 1.7 uA, and the first filter built from it peaked at a quarter of the plan's frequency for a given capacitance.

## Cause

The node equations of the ladder count g as the current into one side of a node per volt of differential input, which is half of i(outp) - i(outn) per volt (the mixed-mode figure). The capacitances C1 = g/wc and the transimpedance 1/(2g) = 100 kohm of the plan hold only with that definition. For a degenerated pair it is g = IB/(alpha Vov), the form of "Image rejection for Bluetooth receiver", section 3.2, equation 7, and with alpha = 3.3 and the overdrive the slow corner allows, IB/g comes out at the plan's 0.7 V.

## Fix

The cell that met its figures at 1.7 uA is kept and every device is made twice as wide at the same length, so that its current density, overdrive, headroom and linearity are unchanged. It now runs at IB = 3.36 uA per side with g = 4.71 uS (mixed-mode) at tt and code 7, and IB/g = 0.71 V. The gm bench prints g in the mixed-mode sense, and the node admittance bench measures the same figure in the filter.
