# Model: characterisation decks

## 1. Cause

Two faults were met while the characterisation decks of the model bench were written.

The first TA deck printed every figure at the end of each bias current, after four analyses. Only the last two figures came out; ngspice refused the others ("no such variable"), because a vector made by `let` belongs to the plot of the analysis that was current then, and a later analysis makes a new current plot.

The same deck took 87 s at typical. Its DC sweep of the TA input (81 points) at each of seven bias currents cost 15 s a current, because the configuration's noopiter starts every point of a sweep at gmin stepping. Clearing noopiter inside the deck made the sweep three times slower (47 s), since plain Newton then fails first at each point.

## 2. Fix

Each figure is printed right after the analysis that gives it, and the probe frequency is carried to the next analysis as a string variable (model/ta_char.sp). The large-signal curve is swept once, at the nominal 100 nA with 10 mV steps: in weak inversion the shape of the curve does not move with the current, and the small-signal figures at each current come from AC runs. The whole TA deck takes about 10 s at typical, and the model bench about 50 s.
