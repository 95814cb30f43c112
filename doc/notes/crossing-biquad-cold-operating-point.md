# Biquad at -40 C: no operating point at some crossings and codes

## 1. Cause

At ff, -40 C, 1.95 V (res and cap low) the whole biquad has no operating point. In resp, the warm-up solve and the measured one both fail plain Newton within 1000 iterations, dynamic gmin stepping, true gmin stepping and source stepping, and ngspice falls back to a transient operating point:

```
warm-up operating point
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
```

The transient point is far from the product's state. The LP response on it is -143 dB at 100 Hz, and in the first attempt below it put vcm at 1.505 V (half supply is 0.975 V), s of U1 at 0.12 V and lp at 0.15 V. The post refuses the run. At the same codes every other crossing converges with gmin stepping: dynamic gmin stepping at nine of them, true gmin stepping at ss, -40 C, 1.6 V and at ff with res and cap high.

At -40 C the same happens at two more crossings, but only at some codes. At tt, 1.8 V and at ss, 1.95 V the point at f = 19, q = 16 converges (resp, well, power), and so does f = 0, q = 0 (lowcode), while qmatch (f = 19, q = 47) falls back at both, and tune (q = 16) falls back at ss, 1.95 V at both f = 0 and f = 63, and at tt, 1.8 V at f = 63. The ff, 1.6 V and ss, 1.6 V crossings at -40 C converge at every code that was run.

The lone DDCC fails the same way at ff, -40 C, 1.95 V with the default iteration limit (see the note on the DDCC gain bench), where the x loop is closed at DC only through pseudo-resistors near 1e17 Ohm and x is barely pinned. No deck-side means found a point for the whole biquad, so this is reported as a circuit miss: the DC state of the DDCC wells and x at -40 C is set by the cut-off devices and gmin, not by a defined bias.

## 2. Fix

None that holds. Each of these was tried on the saved resp deck of the crossing, and each still fell back to the transient point in the measured solve:

| Attempt | Result |
|---|---|
| the d1 nodesets aimed at xdut.xuN.d1 (the fixture names xdut.xuN.xddcc.d1, which does not exist, and ngspice ignores it with a warning) | fallback in warm-up and measured solve |
| the same, plus nodesets of vdd / 2 on vcm and on the half-supply divider (xdut.xbias.mid) | fallback |
| warm-up with the settle pin held at vdd, then released | settled point converges (dynamic gmin); released and measured solves fall back |
| warm-up at 27 C (option temp=27), measured at -40 C (option temp set back from $temp) | 27 C point converges; -40 C solve falls back |
| DC iteration limit itl1 = 10000 | fallback after gmin and source stepping |
| itl2 = 1000 for the stepping solves, with and without itl1 = 10000 | fallback |
| qmatch at tt, -40 C, 1.8 V with itl1 = 10000 | fallback in the warm-up solve |
| power deck at ff, -40 C, 1.95 V on the extracted DDCC and TA, KLU solver with the default itl1, with itl1 = 3000, and with itl1 = 1000 and gminfactor = 3 (the settings that solve every qmatch sample at typical) | fallback after dynamic gmin, true gmin and source stepping in all three; p_uw 170 on the transient point |

The fixture's d1 nodeset is left as it is, because changing it moves the starting point of every bench at every corner and needs its own run of the locked corners.

## 3. Run

The crossings table through `make crossings` (signoff sim with --corner fast_hot --at temp=-40 --at vdd=1.95, and the like for the other crossings). Then the saved resp deck of ff, -40 C, 1.95 V and the saved qmatch deck of tt, -40 C, 1.8 V, run again by hand with ngspice 45 and the start-up file that signoff writes, one attempt at a time.
