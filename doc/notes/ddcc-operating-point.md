# DDCC operating point: Newton fails on the pseudo-resistor nodes

## 1. Cause

The wells and the pull-up gate gp are held only by cut-off devices of 1e13 Ohm (27 C) to over 1e15 Ohm (-40 C). With the pull-up gate resistor at L = 4 um, the operating point at slow_cold, vdd = 1.6 V and vydc = 1.1 V failed gmin and source stepping, and ngspice silently fell back to a transient operating point. That point had x 58 mV low and d2 120 mV above d1, and ddcc_gain printed 21.6 %. Later, with the pseudo-resistors at L = 1 um, ddcc_block (two cells) failed the same way at typical.

## 2. Fix

The gp resistor devices use L = 1 um. Both DDCC benches raise the DC iteration limit (option itl1=1000), and plain Newton then converges at every corner without stepping. Replacing either the gp resistor or the well resistors with a linear 1e13 Ohm to 1e16 Ohm resistor also converged, so the failure comes from the exponential devices and not from their size. Any bench that holds several cells should set the same limit and check its log for "Transient op started".

## 3. Run

ddcc_gain at slow_cold, vydc = 1.1 V, and ddcc_block at typical, each with and without the raised limit, and with linear resistors in place of each group of pseudo-resistors.
