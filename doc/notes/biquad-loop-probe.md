# Loop bench: the probe orientation decides convergence

## 1. Cause

The Tian probe first sat as a 0 V source from xs to x (plus side on the well branch). With it in place, half of the operating points of the loop deck failed, while the same deck with xs tied straight to x converged every time. The U1 return ratio also held the filter's two-integrator loop through hp, TA1, a, TA2 and lp, so it was below unity at 10 Hz.

## 2. Fix

The probe source points from x to xs, which converged in every solve, and the bench takes the driver voltage as the load voltage plus the 1 V injection. Node a is held at AC ground by 1 F, which opens the filter loop and leaves the real loads on x. The U1 return ratio then leads by about 260 deg between 1 kHz and 100 kHz before it crosses unity near 1 MHz, because the TA1 on output loads hp inside the opened loop. The phase margin is read at each crossing with the lag taken modulo 360 deg, and the closed loop is checked in the time domain by the kick bench. The hold has since moved to vss and the modulo reading is gone (Loop bench: a hold on node a to vcm closed a loop through the vcm buffer).

## 3. Run

An operating-point-only copy of the loop deck with four solves, in both orientations and with xs tied to x, through signoff sim at typical; then the loop bench at typical.
