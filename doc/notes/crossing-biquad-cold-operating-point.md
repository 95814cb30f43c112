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

The lone DDCC fails the same way at ff, -40 C, 1.95 V with the default iteration limit (see the note on the DDCC gain bench), where the x loop is closed at DC only through pseudo-resistors near 1e17 Ohm and x is barely pinned.

The summers were rewired after the attempts 1 to 8 below, and the failure did not move: resp at the crossing still falls back in its measured solve (attempt 9).

At f = 19, q = 16 the released point exists, and the solve fails on the way to it. With settle held, the settle switches tie every well to the mean of its inputs and the solve converges by dynamic gmin stepping: the wells sit within 8 uV of vcm and every filter node within 21 uV of it. With every node voltage of that point given as a nodeset, the solve with settle released converges by dynamic gmin stepping, and resp and power on it pass the measurement code (attempts 16, 17, 20 and 21). Table 1 compares the two points.

| Node | Settle held | Released |
|---|---|---|
| wella and wellb of U1 and U2 | 0.975 V | 0.836 V |
| wella and wellb of U3 | 0.975 V | 0.824 V |
| s of each DDCC | 0.980 V | 0.950 V to 0.952 V |
| lp | 0.975 V | 1.000 V |
| bp | 0.975 V | 0.941 V |
| notch | 0.975 V | 0.956 V |
| hp, a, r, vcm | 0.975 V | 0.975 V |
| vbg | 0.392 V | 0.392 V |

The released wells sit 140 mV below vcm. The pseudo-resistors conduct far less than gmin at -40 C, so each well is set by the gmin of the junctions on it (pair source and drain, the well diode, the diffusions of the pseudo-resistors and settle switches), which tie it to s, to d1 or d2 near 0.5 V and to vss as well as to its inputs. A scratch copy with 1 TOhm from each well to vcm, which gives the wells a defined DC path, converges from the fixture's own nodesets (attempt 19). Ideal sources on the bias loops, on the bank, on the integrator nodes, on r or on the DDCC outputs leave the failure in place (attempts 11 to 15), and the block benches solve on their own (attempt 10). So no block or loop lacks a solution at this code: the wells hang on gmin, and neither Newton from the fixture's start nor gmin or source stepping reaches their point. Whether the released point is the only one was not checked.

At f = 63 (tune) the solve with settle held fails as well (attempts 23 and 24), so there the wells are not the only obstacle. It converges when the bank, both bias loops, the vcm buffer alone or the vbg loop alone is replaced by ideal sources, and falls back with everything in place, even from the node voltages of the solve with ideal bias loops or of the one with an ideal bank. That failure was not traced further.

## 2. Fix

None is committed. The start of attempt 17 reaches the released point at f = 19 and f = 0, but the benches have no way yet to carry the node voltages of one solve into the next. ngspice solves every analysis's operating point afresh, and signoff reads each .include into the deck when it writes the run (and refuses one that is missing), so a nodeset file that the first solve writes with wrnodev never reaches the second. The start needs every node: the held values of the DDCCs and TAs alone, of the bank and bias loops alone, or of the fixture's 56 nodesets alone, even with the wells set to their released value, all fall back (attempts 18 and 22). Node names of the extracted cells are in that set, so it cannot be written into the fixture as parameters for alterparam and reset either.

Two routes remain open:

- A bench that runs ngspice twice (a command bench in the sign-off configuration): the solve with settle held writes its node voltages, and the released deck includes them as nodesets. At typical this start gives the bench's own figures (attempt 25). It also needs a start for f = 63, where the held solve itself fails.
- A DC path for the pair wells that dominates gmin at -40 C. By hand analysis, the same conductance from each well of a DDCC to vcm keeps the DC transfer, because the two currents cancel in the x loop. It must stay well above the pseudo-resistors at 85 C (245 GOhm) to keep the noise and the input divider, and below a few TOhm at -40 C to outweigh the junction gmin on each well (roughly 2e-14 S), and a single MOS or junction leakage changes by far more than that ratio over 125 C. It belongs with the pseudo-resistors of the DDCC and was not tried in the product.

Attempts 1 to 8 were run before the summers were rewired, attempts 9 to 25 after, all at ff, -40 C, 1.95 V and f = 19, q = 16 unless the row says otherwise. Table 2 lists them.

| Attempt | Run | Result |
|---|---|---|
| 1 | the d1 nodesets aimed at xdut.xuN.d1 (the fixture named xdut.xuN.xddcc.d1 then, which does not exist) | fallback in warm-up and measured solve |
| 2 | the same, plus nodesets of vdd / 2 on vcm and on the half-supply divider (xdut.xbias.mid) | fallback |
| 3 | warm-up with the settle pin held at vdd, then released, in one control section | settled point converges (dynamic gmin); released and measured solves fall back, because nothing carries the settled point over |
| 4 | warm-up at 27 C (option temp=27), measured at -40 C | 27 C point converges; -40 C solve falls back |
| 5 | DC iteration limit itl1 = 10000 | fallback after gmin and source stepping |
| 6 | itl2 = 1000 for the stepping solves, with and without itl1 = 10000 | fallback |
| 7 | qmatch at tt, -40 C, 1.8 V with itl1 = 10000 | fallback in the warm-up solve |
| 8 | power deck on the extracted DDCC and TA, KLU with the default itl1, with itl1 = 3000, and with itl1 = 1000 and gminfactor = 3 | fallback in all three; p_uw 170 on the transient point |
| 9 | resp through signoff sim with the rewired summers | fallback after dynamic gmin, true gmin and source stepping (67 s) |
| 10 | ddcc_gain, ta_block and bias_block through signoff sim at the crossing | ddcc_gain met (0.92 %, x swing 0.74 %, its cold transients start with settle held); ta_block ran, every solve by dynamic gmin; bias_block solves its point (vcm 0.97503 V, vbg 0.3993 V, pair 1.0018 uA) and then stops with an error, because its noise analysis does not run with KLU |
| 11 | scratch: bias loops replaced by ideal vcm, vbg and ibias | fallback |
| 12 | scratch: bank replaced by ideal sinks on ib1 to ib3, iset1 to iset3 and ibias | fallback |
| 13 | scratch: a and lp held at vdd / 2 | fallback |
| 14 | scratch: 11, 12 and 13 together (Sparse, because KLU cannot place the nodeset on a held node) | fallback |
| 15 | scratch: 14 with r held, and 14 with hp, bp and notch held | fallback in both |
| 16 | settle held (vsettle at vdd), fixture nodesets | dynamic gmin stepping converges; every node written with wrnodev |
| 17 | settle released, every node of 16 as a nodeset (494, without settle, settleb and vsrc_dc) | dynamic gmin stepping converges to the released point of Table 1 |
| 18 | as 17 with held values only for the DDCCs and TAs (155 nodesets with the fixture's), only for the TAs (125), or only for the bank and bias loops (368) | fallback in all three |
| 19 | scratch: 1 TOhm from each well to vcm, fixture nodesets, settle released | dynamic gmin stepping converges; wells at 0.972 V |
| 20 | resp on the start of 17, read by the measurement code | no fallback; f0 12.02 kHz, Q 0.677, peak_db 1.07 dB, lp_atten_db 48.2 dB |
| 21 | power on the start of 17, read by the measurement code | no fallback; p_uw 60.8 |
| 22 | the fixture's 56 nodesets at the values of 16, and the same with the wells at 0.836 V | fallback in both |
| 23 | tune: the start of 16 and 17 at f = 0, and at f = 63 | f = 0: held solve by dynamic gmin, released solve by plain Newton, f0_min 0.677 kHz. f = 63: held solve falls back; from the f = 19 held point it fails dynamic and true gmin stepping (stopped there); it converges with an ideal bank (true gmin), ideal bias loops, ideal vbg alone or ideal vcm alone, and falls back from the node voltages of the solve with ideal bias loops and from those of the solve with an ideal bank |
| 24 | tune at f = 63, settle held: Sparse in place of KLU; itl1 = 10000; and only the ibias link from the bank to the bias loops replaced by an ideal sink and an ideal source | fallback with Sparse; with itl1 = 10000 plain Newton and dynamic gmin stepping fail (stopped in true gmin stepping); fallback with the ibias link broken |
| 25 | resp at typical: signoff sim, then the start of 16 and 17 by hand on its saved deck | the released solve converges by plain Newton and gives the figures of the bench's own solve (f0 10.008 kHz, peak_db 1.046 dB, lp_atten_db 51.71 dB) |

The temperature continuation (a DC sweep of temp from 27 C) needed dynamic gmin stepping at every 1 C step, about 60 s a step, and was stopped at 22 C. A 50 ms transient operating point was stopped before it ended.

## 3. Run

Attempts 1 to 8: the crossings table through `make crossings`, then the saved resp deck of ff, -40 C, 1.95 V and the saved qmatch deck of tt, -40 C, 1.8 V, run again by hand with ngspice 45 and the start-up file that signoff writes.

Attempts 9 and 10: `signoff sim signoff/biquad.toml BENCH --corner fast_hot --at temp=-40 --at vdd=1.95 -j 1` for resp, ddcc_gain, ta_block and bias_block. Attempts 11 to 24: the saved resp deck of attempt 9, with its control section replaced and the biquad or its fixture changed in a scratch copy, run by hand with ngspice 45 and the same start-up file. Attempt 25: resp through signoff sim at typical, then its saved deck by hand in the same way. In 20, 21, 23 and 25 the released solve was written to run.log, resp.txt or tune_low.txt as the bench writes them, and benches/measure.py read them with SIGNOFF_DIR and SIGNOFF_TEMP set. No product or bench file was changed, so the locked corners were not run again apart from resp at typical in attempt 25.
