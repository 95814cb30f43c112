# Pseudo-resistors: a forward input diffusion in the pair well

## 1. Cause

Each pseudo-resistor (two antiparallel PMOS in the pair well) and each settle switch has a p+ diffusion on its input inside the pair well. When an input sits more than about 0.2 V above its well, that junction conducts forward. A DC level on one input alone cannot show this in steady state, because the pseudo-resistors pass no more than their off current and x drifts to a rail within seconds when warm (yn1 alone at 1.1 V put x at 0.03 V at typical and 0.004 V at fast_hot).

A 0.3 V tone on yn1 shows it. The x loop holds well B still, so yn1 and x each swing 0.3 V either side of it, and well B sits 67 mV below vcm at fast_hot. At each peak the diffusion of yn1 or of xs is forward-biased by up to 0.37 V and charges well B. x is 0.27 V low after the first half period and keeps falling until it clips near 0.2 V. With a tone on yp1, well A follows a third of the input and the error stays at 0.21 %. Hand runs of the ddcc_gain fixture with only the switches or only the pseudo-resistors left in the pair well gave 4.6 % and 4.4 %, so both kinds of device must lose their input diffusion in the pair well.

The figures of the current cell are given below (swing_err_pct of the ddcc_gain bench, the same at every vydc).

| Corner | Schematic | Extracted |
|---|---|---|
| typical | 0.34 % | not run |
| slow_cold | 0.18 % | not run |
| fast_hot | 4.10 % | 3.91 % |

## 2. Attempts

Four arrangements were tried, the first before this record and three after it. Each removes every input diffusion from the pair wells and keeps the equal 1 pF MIM capacitors, a cut-off MOS resistor across each of them and each pair device in its own well. Their results on the schematic are summarised below (operating point of the resp deck: true means a converged DC point, fallback means ngspice's transient point).

| Attempt | Arrangement | swing_err_pct at fast_hot | Operating point, typical | Operating point, slow_cold | Outcome |
|---|---|---|---|---|---|
| 1 | chain of two devices, one in a small n-well on the input and one in the pair well, a settle switch across each half | 0.27 % | fallback | true (earlier record) | not adopted |
| 2 | antiparallel pair and settle switch in a small n-well on the input | 4.05 % | true | not run | misses ddcc_gain and the swing row |
| 3 | chain of two antiparallel pairs, one pair in a small n-well on the input and one in the pair well, a settle switch across each half | 0.38 % | fallback | not run | not adopted |
| 4 | antiparallel pair and settle switch in a small n-well tied to nothing else | 2.37 % | true | fallback | not adopted |

### 2.1 Attempt 1: two-device chain

Each pseudo-resistor became a chain of two devices meeting at a middle node: one with gate, source and bulk on the input in a small n-well of its own, one with gate, source and bulk on the pair well. Whichever way the input and the well differ, the device that takes the drop has its junction at the middle node reversed. The swing error at fast_hot fell to 0.27 %, and slow_cold and fast_hot converged, but every operating point of the biquad at typical fell back to a transient point, with nodesets on the middle nodes, with gmin and source steps raised, and with a settle-held warm-up. Each half of this chain has one device at V_GS = 0 in either direction of current, so the chain passes no more than that device's off current however far the well moves.

### 2.2 Attempt 2: pseudo-resistors in wells on their inputs

The antiparallel pair and the settle switch of each input were moved into a small n-well tied to that input (33.0 um2 and 25.7 um of edge), so the only junctions left are those of the well-side diffusions. The drawn pair wells then hold the pair fingers alone, two islands of 114.1 um2 and 44.3 um each. DRC and LVS of the drawn DDCCTA passed, and the biquad's operating point at typical converged (resp: centre 9.985 kHz, the same as the current cell to 0.05 %).

The error moved to the other side. With every input at 0.5 V at fast_hot, well A sat at 0.619 V, 19 mV above the mean of its inputs, so the well-side diffusions in the wells of yp1 and yp2 were forward-biased by 0.12 V, and the ddcc_gain row (every y at vydc, limit 3 %) read 4.21 % at vydc = 0.5 V against 0.71 % with the current cell. The swing row read 4.05 %, with x lifted to 0.51 V to 1.16 V. A hand run with the old pair-well diode (484.4 um2) gave 0.30 % on the swing and 3.94 % on ddcc_gain at 0.5 V. The smaller well leaks less to the substrate, so the well sits higher and the well-side junctions conduct sooner. A single junction between input and well is forward-biased in one direction or the other over the 0.5 V to 1.1 V input range.

### 2.3 Attempt 3: chain of two antiparallel pairs

Each half of the chain of attempt 1 became an antiparallel pair, so current in either direction passes two gate-to-middle connected devices in series and the chain keeps an exponential DC path instead of an off-current limit. The middle node sits near half way, so its diffusion in the lower-side well is forward-biased by about half of the difference (0.19 V at the swing peaks instead of 0.37 V). The settle switches stay across each half. Each input takes six devices instead of three. The input-side half and its switch sit in a small n-well on the input (33.0 um2, 25.7 um), and the pair islands keep their shapes (242.2 um2, 75.8 um each) with the middle nodes in place of the inputs. DRC and LVS of the drawn DDCCTA passed.

At fast_hot on the schematic the ddcc_gain bench gave a swing error of 0.38 % and a worst ddcc_gain error of 1.16 % (1.95 % with the current cell). The biquad's operating point at typical still fell back to a transient point, with the fixture's nodesets and with the 18 middle nodes set to vdd/2.

### 2.4 Attempt 4: pseudo-resistors in floating wells

The antiparallel pair and the settle switch of each input were moved into a small n-well of their own (33.0 um2, 25.7 um), tied to its tap and to nothing else. The potential of that well is set by its junctions and its diode to the substrate, which the cell carried for these runs. The higher of the two nodes forward-biases its diffusion just enough to supply the small well's leakage, so neither the input nor the pair well can push forward current into the other, and the pair wells hold the pair fingers alone (228.2 um2, 88.6 um in all).

The figures on the schematic are given below.

| Bench | typical | slow_cold | fast_hot |
|---|---|---|---|
| ddcc_gain, swing_err_pct | 0.24 % | 0.18 % | 2.37 % |
| ddcc_gain, err_pct (worst vydc) | 0.19 % | 0.26 % | 1.28 % |
| resp, operating point | true (centre 9.989 kHz) | fallback | true (centre 10.056 kHz) |
| qstep, f0_shift_pct | 3.07 % | not run | 2.87 % |
| noise, vn_uvrms | not run | not run | 244 uVrms |

The noise figure counts the shot noise of the pair-well diode only and leaves out the current that each pair well passes into the small wells, so it reads low for this arrangement. With the old pair-well diode (484.4 um2) the swing error at fast_hot was 2.74 %. A DC sweep of the slow_cold resp deck from 27 C down to -39 C in 3 C steps follows the normal point to 21 C, with the wells falling from 42 mV to 54 mV below vcm, and jumps between 21 C and 18 C to a point with lp near 0.16 V. The attempt was not drawn. Its diodes would need the six middle wells brought out as ports of the DDCC.

### 2.5 The normal point ends when the wells lose their direct junction path

A DC sweep of temperature from 85 C down to 27 C in 2 C steps on the resp deck at typical, each point starting from the one before, follows the normal point (filter nodes within 5 mV of 0.9 V, wells 0.80 V to 0.87 V) and then jumps to a point with hp at the rail, bp near 0 V and the wells of U1 above 1 V. The jump comes between 33 C and 31 C with attempt 1 and between 39 C and 37 C with attempt 3. An operating point at 27 C with nodesets on 486 nodes (the filter nodes and every node inside the biquad) taken from the 33 C point of attempt 1 fell back as well, and so did attempt 3 with gmin of 1e-17 S instead of 1e-15 S. This points to the normal branch ending, not to the solver missing it.

At 27 C and below, the DC path of each well in simulation is mostly the gmin that ngspice puts across every junction. The pair's source and drain junctions tie each well to s and to d1 or d2, and a chain puts two junction groups in series between each input and its well, which halves every input's weight in that network, x included. Attempt 4 does the same through the floating well and loses the point near 20 C at the slow corner. A likely reading is that the x loop loses its DC hold against the pair's junctions, but the sweeps do not show which branch gives way first. Only attempt 2 and the current cell keep a junction directly between each input and its well.

## 3. State

The cell keeps the antiparallel devices in the pair well, unchanged. The swing row (ddcc_gain_x_swing) stays listed with 4.10 % (schematic) and 3.91 % (extracted) at fast_hot, and it meets at typical and slow_cold. Each arrangement tried that meets the row loses the biquad's DC point at 27 C or at -40 C, and the one that keeps the typical point (attempt 2) moves the error to the low inputs. A fix needs an arrangement with no input diffusion in the pair well that still gives each well a DC path to its inputs that holds down to -40 C in simulation. Attempt 3 meets both ddcc_gain rows at fast_hot and is drawn clean, so it stands as the candidate once that point is found.

## 4. Run

Attempt 1: `signoff sim signoff/biquad.toml ddcc_gain --corner fast_hot` with each topology, and operating-point decks of the whole biquad at typical with each variant (the chain, the chain without the small-well diodes, the chain without the settle switches, the chain with its input-side bulk in the pair well).

Current cell and attempts 2 to 4, on this commit:

- `signoff sim signoff/biquad.toml ddcc_gain --schematic` at typical, slow_cold and fast_hot with the current cell, and at fast_hot extracted.
- Hand runs of the saved fast_hot ddcc_gain deck (swing cases only, vydc = 0.8 V) with the switches removed, with the pseudo-resistors removed, with every pseudo-resistor and switch bulk on vdd, with attempt 2 and with attempt 3. The bulk on vdd met the swing (0.25 %) but moved x by 70 mV, and was not taken further.
- Attempt 2: ddcc_gain at fast_hot and resp at typical through signoff sim on the schematic; hand runs of that ddcc_gain deck with the old pair-well diode and without the input-well diodes; `signoff run signoff/ddccta.toml --only drc` and `--only lvs`.
- Attempt 3: ddcc_gain at fast_hot and resp at typical through signoff sim on the schematic; `--only drc` and `--only lvs` of ddccta.toml.
- Attempt 4: ddcc_gain at typical, slow_cold and fast_hot, resp at the three corners, noise at fast_hot and qstep at typical and fast_hot through signoff sim on the schematic. resp at typical and one ddcc_gain run at fast_hot used the 484.4 um2 pair-well diode, the others 228.2 um2. Operating points at slow_cold with and without nodesets on the six middle wells of each DDCC, and a temperature sweep of that deck from 27 C to -39 C.
- Temperature sweeps (85 C to 27 C) of the saved resp deck at typical with attempts 1 and 3; operating points at 27 C of attempt 1 with middle-node nodesets, with the Sparse solver, with the x chain of every DDCC put back to the antiparallel pair, and with nodesets from the 33 C point; an operating point of attempt 3 with gmin of 1e-17 S.

Not run with attempts 2 to 4: every bench at the corners that the tables mark not run, and every extracted bench, because no attempt kept a true operating point at the three corners together with both ddcc_gain rows.
