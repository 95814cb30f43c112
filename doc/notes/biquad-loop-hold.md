# Loop bench: a hold on node a to vcm closed a loop through the vcm buffer

## 1. Cause

The loop bench held node a at AC ground with 1 F to vcm. TA1 then sent its output current through that capacitor into the vcm buffer, and the U1 return ratio held a loop that the product does not have. Its phase led its 10 Hz value by 267 deg before it crossed unity near 1 MHz, which points to right-half-plane poles. The margin code read the lag at the crossing modulo 360 deg, so this return ratio still gave a normal-looking figure.

## 2. Fix

Node a is held with 1 F to vss. The U1 return ratio then leads by 5 deg at most and has 73.9 deg at 1.04 MHz (typical), close to U2 and U3. The margin code reads the lag from the unwrapped phase, and refuses a return ratio that leads its low-frequency phase by more than 90 deg anywhere below its last crossing, so the bench run fails with a plain message in that case.

## 3. Run

The loop bench at typical with the hold to vcm, its tables read again with the new margin code (U1 refused, U2 75.8 deg, U3 75.1 deg), then the loop bench at typical with the hold to vss.
