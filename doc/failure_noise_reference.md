# Input-referred noise

## What failed

The noise bench divided the I output's noise by the transimpedance of the quadrature drive, in which the I and Q inputs add in phase (101.8 kohm at 2 MHz, tt). It printed 4.26 pA/rtHz at tt, under the stretch goal of 5 pA/rtHz.

## Cause

The mixer's I and Q noise currents are independent, so they add in power at each output. Each input pair reaches the I output through about 50.9 kohm, and the noise gain is sqrt(|Z_II|^2 + |Z_QI|^2) = 72.0 kohm, not 101.8 kohm. The printed density was 1.41 times too low.

## Fix

The bench now drives the I pair alone and then the Q pair alone, and divides the output noise by the power sum of the two transimpedances. The figure is the density of one input pair's mixed-mode current (i(iip) - i(iin))/2, with both pairs noisy and independent. The arithmetic is input_noise() in meas/response.py, tested with unequal transimpedances in both orders. At tt the schematic gives 6.03 pA/rtHz, so the stretch row is missed at every corner.
