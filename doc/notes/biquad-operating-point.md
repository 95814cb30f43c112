# Biquad operating point: Newton fails and ngspice falls back to a transient point

## 1. Cause

The wells and the pull-up gates of the three DDCCs hang on pseudo-resistors of 1e13 Ohm or more, and gmin is 1e-15 S. From a zero guess, plain Newton, gmin stepping and source stepping all failed on the whole biquad, and ngspice fell back to a transient operating point without an error. That point was wrong (lp 1.44 V below vcm in one run), and the resp bench printed a response around it. Each later analysis solved its own point again, starting from the previous solution, so the solves alternated between converged and fallback. Under mismatch at typical, 20 of 30 qmatch samples fell back.

## 2. Fix

Three measures together:

- Nodesets on the filter nodes, the wells, and s, d1, d2 and gp of every DDCC (benches/fixture.sp).
- Every deck solves a warm-up point first, between the echoed lines "warm-up operating point" and "measured operating point". The fallback is allowed there only, and the solves after it start near the answer.
  Later logs showed a full gmin stepping in every solve after a converged warm-up: ngspice starts each analysis's point afresh, so the warm-up seeded nothing, and the benches no longer solve one (Biquad operating point: the solve is slow and its answer depends on the solver path).
- rshunt of 1e15 Ohm (1e-15 S from every node to ground), set by each biquad deck when the temperature is above 0 C. With it, 30 of 30 qmatch samples and 10 of 10 lowcode samples converged at typical. At 1e16 Ohm, 5 of 30 and 4 of 10 still fell back.

rshunt was first set for every corner in the simulator options. At slow_cold it outweighed the cut-off resistors (near 1e17 Ohm at -40 C), pulled the class-AB gate and the wells away, and the whole run failed: ddcc_gain 45 %, LP gain -4.3 dB, Q 3.46 at the highest code. The fallback had appeared only at typical, so the shunt is now kept off below 0 C.

The measurement refuses every run whose log shows the fallback outside the warm-up stretch. rshunt pulls the wells down further at 27 C, where gmin already sets them. At typical the well sits about 100 mV below the mean of its inputs with rshunt, against about 32 mV without it. At 85 C, junction leakage of pA outweighs both.

## 3. Run

An operating-point deck at f = 19, q = 47 over six mismatch samples at typical through signoff sim, with no rshunt and with rshunt of 1e15, 1e16 and 1e17 Ohm, and with other options (abstol, gminsteps, gminfactor, noopiter, itl6) that did not help, counting the logs that hold "Transient op started"; then qmatch (30 samples) and lowcode (10 samples) at typical, and a signoff run with the shunt at every corner.
