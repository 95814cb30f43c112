# Loop bench: the vcm loop read as positive feedback below 10 Hz

## 1. Cause

The vcm buffer and vbg loops were first probed with node a held to vss, like the DDCC loops. The vcm return ratio then had a phase near 170 deg at 1 mHz and only 435 in magnitude, against a DC gain above 1e4 in a DC solve with the probe offset by 1 mV. With a held, nothing restores the DC of lp, so lp integrates every move of vcm through TA2 (about 1500 V/V at 1 mHz). The current that TA1 and TA2 draw for it returns through the 1 Ohm supply resistor of the fixture to vdd, and through the half-supply divider to the buffer input (v(vdd) moved 4.7 mV per volt of probe). Starting the sweep at 10 Hz did not help, because the phase there was already 106 deg off.

## 2. Fix

The hold on a is lowered to 1 fF before the bias loops are probed, so the filter loop is closed as in the product, and those sweeps start at 1 mHz. The vcm return ratio is then 1.0e4 at 1 mHz with 0 deg phase.

## 3. Run

A scratch deck of the bias loops alone through signoff sim at typical, with a DC solve at a 1 mV probe offset and an AC print of vcm, vcms, the buffer nodes, mid, vdd, lp, hp and a from 1 mHz to 1 kHz, then the same deck with the hold lowered.
