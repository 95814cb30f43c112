# Biquad decks started from the power-up state

## 1. Cause

At ff, -40 C, 1.95 V (res and cap low) no biquad deck finds a DC operating point, and ngspice falls back to a transient point that benches/measure.py refuses (design note "Biquad at -40 C: no operating point at some crossings and codes"). The power-up transient of the recovery bench reaches the product's state there: 5 ms after the settle release every filter node is within 1 mV of vcm and has stopped moving.

The power-up state is not the DC point of the simulated circuit. When cold, the released pair wells and the two integrator nodes hang on the junction gmin, and the wells drain towards the point that gmin sets with a time constant near 100 s. A transient that goes on from the power-up state with every node as .ic shows it. Table 1 gives the nodes at f = 19, q = 16 (on the tune bank before its settle-driven legs).

| Node | Power-up, 6.1 ms | Drained, 3000 s |
|---|---|---|
| wells of U1 and U2 | 0.980 V | 0.808 V |
| wells of U3 | 0.980 V | 0.806 V |
| s of each DDCC | 0.981 V | 0.946 V |
| lp | 0.974 V | 0.970 V |
| bp | 0.974 V | 0.952 V |
| notch | 0.974 V | 0.962 V |
| vcm | 0.975 V | 0.975 V |

The DC solve is ill-conditioned at that point. From nodesets of every node, the solve converged or fell back with no pattern that a start or a limit explained (Table 4). From the power-up state plain Newton (noopiter=0) needed 4075 iterations once and failed within 20000 after a start that differed by less than 0.2 mV. From the exact DC point it took 584 iterations. The solve with settle held, where the switches tie each well to its inputs, converged in 11 iterations.

## 2. Fix

benches/powerup.py is a command bench that runs a biquad bench deck from the power-up state, in three or more ngspice runs:

1. A power-up deck at each pair of codes that the bench deck solves at (tune and qstep have two): the fixture of the recovery bench (100 us supply ramp with uic, started from the fixture's node guesses, settle held to 1.1 ms and released) without an input, run to 6.1 ms. Every node is written with wrnodev, and the filter nodes must have moved less than 1 mV against vcm over the last 1 ms.
2. For a deck with an AC, noise or DC analysis, a relaxation deck at each pair of codes that starts from every node of step 1 as .ic and runs 3000 s with steps up to 100 s. The filter nodes and the six wells must have moved less than 10 mV against vcm over the last 1000 s. Its last point is written with wrnodev.
3. The committed bench deck, its relative includes made absolute, with the models and cells of the run and the points of step 2 as .nodeset lines (or, for a deck of transients alone, those of step 1 as .ic lines). Where the codes of a deck differ, each value is chosen by fcode and qcode, so alterparam and reset move the start with the codes.

benches/measure.py then reads the bench's tables, with its operating-point check. vsrc_dc is left out of the nodesets and .ic lines, because KLU has no matrix entry for it and aborts the analysis. No solver option of the configuration is changed. The thd bench also runs a transient with 13 tones of 3 mV from 1 kHz to 25 kHz from the same start, and prints f0 where the LP phase crosses -90 deg.

A transient that goes on from the power-up state by .ic needs no DC solve: the first point is forced to that state, so thd and power cannot lose their point. The project row powerup_lp_gain judges the LP gain at 1 kHz of powerup_thd at fast_hot moved to -40 C, with f0_khz of the same bench beside it. The AC of powerup_resp at 1 kHz would cost less, but its DC solve from the drained point fell back at this crossing on the present circuit (Table 3).

`make crossings-powerup` (benches/crossings.py run --powerup) runs resp, power, qmatch without mismatch, tune and qstep at ff_cold_high, ss_cold_high and tt_cold, and noise and thd at every crossing, four runs at once on one thread each. `benches/crossings.py table --powerup` prints the results.

## 3. Runs

Every run was made with `signoff sim` on one thread, on the schematic tune bank and bias and the extracted DDCC and TA. Runs 1 to 7 used commit 80b1792 with the tune bank of the working tree at that time, runs 8 to 13 commit 26782db, whose tune bank enables every leg while settle is held. Table 2 lists them with their CPU time (user and system, ngspice included).

| Run | Bench, corner and version of powerup.py | Result | CPU |
|---|---|---|---|
| 1 | powerup_resp, fast_hot at -40 C, nodesets of the power-up state at 6.1 ms | fallback in the released solve | 116 s |
| 2 | powerup_resp, fast_hot at -40 C, power-up to 11.1 ms, plain Newton with itl1=10000 | fallback in the released solve | 178 s |
| 3 | as 2, typical without --at, which the row's at moved to -40 C | f0 10.935 kHz, LP gain -0.074 dB | 61 s |
| 4 | as 2, typical at 27 C | f0 9.9446 kHz, Q 0.6918, LP gain -0.076 dB | 46 s |
| 5 | powerup_resp, fast_hot at -40 C, nodesets of the drained point | f0 11.963 kHz, Q 0.695, LP gain -0.081 dB, peak_db 3.25 dB, lp_atten_db 30.27 dB | 74 s |
| 6 | as 5, typical at 27 C, relaxation drift bound 1 mV | stopped by the bound: lp moves 3.4 mV over the last 1000 s | 64 s |
| 7 | resp, typical (plain deck) | f0 9.9448 kHz, Q 0.6918, peak_db 3.578 dB, lp_atten_db 29.62 dB | 19 s |
| 8 | powerup_resp, typical at 27 C, bound 10 mV | f0 9.9454 kHz, Q 0.6917, LP gain -0.076 dB, peak_db 3.549 dB, lp_atten_db 29.64 dB | 81 s |
| 9 | resp, typical (plain deck) | f0 9.9447 kHz, Q 0.6918, peak_db 3.578 dB, lp_atten_db 29.62 dB | 22 s |
| 10 | powerup_resp, fast_hot at -40 C | fallback in the released solve | 99 s |
| 11 | powerup_thd without tones, fast_hot at -40 C | LP gain -0.082 dB, THD 0.011 % | 76 s |
| 12 | powerup_thd, fast_hot at -40 C | powerup_lp_gain met: -0.082 dB, THD 0.011 %, f0 12.01 kHz | 105 s |
| 13 | powerup_thd, typical at 27 C | LP gain -0.075 dB, THD 0.0168 %, f0 10.00 kHz | 105 s |

At typical the AC of powerup_resp agrees with the plain deck to 0.01 % in f0 and Q and to 0.03 dB in the peaks. The f0 of the tones lies 0.6 % above the AC figure at typical, also when the tones start from the drained point (10.004 kHz), so the difference comes from the transient method and not from the start. It was not traced further.

Table 3 gives the 39 runs of `benches/crossings.py run --powerup --jobs 3` on commit 26782db, which took 74.4 min of CPU time. Each entry holds the main figures of a run, "no point" a run that fell back to a transient operating point, and a dash a run that the mode does not make. Every thd run met powerup_lp_gain, which signoff sim prints at every corner that it is run at.

| Crossing | resp | power | qmatch | tune (f0 at f = 0 and 63) | qstep (f0 shift) | noise | thd (THD, LP gain, f0 of the tones) |
|---|---|---|---|---|---|---|---|
| ss_hot_low | - | - | - | - | - | 237.1 uVrms | 0.019 %, -0.071 dB, 8.27 kHz |
| ss_hot_high | - | - | - | - | - | 236.2 uVrms | 0.021 %, -0.072 dB, 8.26 kHz |
| ss_cold_high | f0 10.025 kHz, Q 0.697, -0.067 dB | 57.2 uW | Q 1.950 | 0.561 kHz, 29.34 kHz | 3.26 % | no point (Sparse solve) | 0.013 %, -0.068 dB, 10.07 kHz |
| ff_cold_low | - | - | - | - | - | 192.9 uVrms | 0.010 %, -0.082 dB, 12.04 kHz |
| ff_cold_high | no point | 57.6 uW | Q 1.961 | no point (both codes) | no point | no point (first solve) | 0.011 %, -0.082 dB, 12.01 kHz |
| ff_hot_low | - | - | - | - | - | 270.4 uVrms | 0.016 %, -0.083 dB, 10.04 kHz |
| tt_cold | f0 10.934 kHz, Q 0.696, -0.073 dB | 52.4 uW | Q 1.955 | 0.613 kHz, 31.96 kHz | 3.18 % | no point (Sparse solve) | 0.012 %, -0.074 dB, 10.98 kHz |
| tt_hot | - | - | - | - | - | 252.0 uVrms | 0.018 %, -0.077 dB, 9.07 kHz |
| ff_passive_high | - | - | - | - | - | 194.8 uVrms | 0.015 %, -0.069 dB, 9.64 kHz |
| ss_passive_low | - | - | - | - | - | 202.2 uVrms | 0.009 %, -0.081 dB, 12.55 kHz |
| ss_cold_low | - | - | - | - | - | 176.8 uVrms | 0.012 %, -0.067 dB, 10.08 kHz |
| ff_hot_high | - | - | - | - | - | 269.7 uVrms | 0.017 %, -0.083 dB, 10.02 kHz |

At ss_cold_high and tt_cold the seven KLU solves of the noise deck converge from the drained point and the Sparse solve of the noise analysis falls back, as it does in the plain deck. At ff_cold_high every deck with a DC solve from the drained point fell back except qmatch (f = 19, q = 47), while power and thd, which go on from the power-up state, ran. A first pass of the same run was stopped because the tune bank changed while it ran, and its runs are not counted.

Table 4 lists the solves of the resp deck at ff, -40 C, 1.95 V, f = 19, q = 16, run by hand with ngspice 45 on decks that powerup.py writes. The first eleven rows used the extracted cells of an earlier model run and the tune bank before its top-diode change, the other five the saved decks of runs 2 and 10.

| Start | Solver setting | Result |
|---|---|---|
| power-up state at 11.1 ms | configured (gmin stepping first) | fallback |
| power-up state at 11.1 ms | Sparse | fallback |
| power-up state at 11.1 ms | noopiter=0, itl1=1000 | fallback |
| power-up state at 11.1 ms | noopiter=0, itl1=5000 | converged in 4075 iterations, wells at 0.824 V, lp 43 mV below vcm |
| power-up state at 6.1 ms | noopiter=0, itl1=5000, 20000 | fallback |
| power-up state at 6.1 ms | noopiter=0 with vntol=1e-5, and with vntol=1e-4 | converged in 2945 iterations, and fallback |
| power-up state at 6.1 ms | pivtol=1e-20, pivrel=0.1, and both | fallback |
| wells at the DC point, other nodes at the power-up state | noopiter=0, itl1=5000 | converged in 2010 iterations |
| exact DC point (6 digits) | noopiter=0, itl1=5000 | converged in 584 iterations |
| power-up state, settle held | configured | converged in 11 iterations |
| point of the settle-held solve, released | noopiter=0, itl1=20000 | converged in 9289 iterations |
| settle swept from 1.95 V to 0 V in 25 mV steps, itl2=2000 | configured | each step fell to gmin stepping, stopped |
| drained point (commit 80b1792) | configured | converged in 3367 iterations |
| drained point (commit 80b1792) | noopiter=0, itl1=10000 | plain Newton failed, then gmin stepping converged |
| drained point (commit 26782db) | configured, itl1=5000, noopiter=0 with itl1=10000 | fallback |
| drained point (commit 26782db) | itl1=3000, gminfactor=3 | converged by true gmin stepping in 13592 iterations |

The relaxation of Table 1 ran 10000 s with steps up to 100 s in 45 s of CPU time. No solver setting was found that makes the DC solve of the drained point reliable at this crossing, so the AC and noise benches of powerup.py remain open there.
