# plume-biquad

plume-biquad is a tunable second-order filter for the front end of a machine-vibration sensor readout in SKY130. One input gives low-pass (lp), band-pass (bp), high-pass (hp) and notch outputs. The centre is 10 kHz at the nominal code and is tuned from about 0.5 kHz to 30 kHz by two 6-bit static ratio codes, one for f0 and one for Q. It runs from 1.6 V to 1.95 V and from -40 C to 85 C on well under 100 uW at 1.8 V.

The filter is a gm-C two-integrator loop of three DDCCTAs (a DDCC followed by a weak-inversion transconductor) and two grounded 10 pF MIM capacitors. Each DDCC sums its inputs on a multiple-input bulk-driven PMOS pair: every y input reaches the n-well of its input device through a 1.0 pF MIM capacitor shunted by a cut-off MOS resistor, and each input device has its own n-well. A static settle pin sets the wells at power-up.

```
 vin ──┬─────────────────────────────────┐
       ▼                                 ▼
   U1 summer: hp = vin + r - lp      U2 summer: notch = vin + r
       │ TA1 (g_f) reads hp, op → a
       ▼
   node a (C1) = bp ──► U3 buffer: bp
       │ TA2 (g_f) reads a
       ├─ op → node b (C2) = lp
       └─ on (x4) → r = -(g_f / g_q) bp,   TA3 (g_q) reads r, on (x4) → r

   w0 = g_f / C,   Q = g_q / g_f = (q + 1) / 24,   g_f = (f + 1) I_LSB * 6.65 V^-1
```

## Results

The table gives every row of the specification and the project's own rows on transistors: the DDCC and the TA extracted from their drawn layout in all three places, the tune bank and the bias on their schematics. The figures come from one `signoff run signoff/biquad.toml`, named under the table, with the rows of the specification as limits; the datasheet (doc/datasheet.rst) carries the same table. doc/response.png shows the four responses at typical.

`python3 doc/results.py build/signoff/biquad "RUN NAME"` rewrites this table and the datasheet's results and comparison tables from the run folder, and `python3 doc/plots.py PLOT FOLDER LABEL` draws one curve of the datasheet from a run or a record of doc/records/.

<!-- results: begin -->
| Row | Limit | Min | Typical | Max | Worst at | Source | Status |
|---|---|---|---|---|---|---|---|
| f0_reach_low | at most 4 kHz | 0.5287 | 0.5336 | 0.5619 | slow_cold | schematic | met on the schematic |
| f0_reach_high | at least 16 kHz | 29.4 | 29.72 | 30 | slow_cold | schematic | met on the schematic |
| f0_shift_with_q | at most 5 % | 3.105 | 3.218 | 3.293 | slow_cold | schematic | met on the schematic |
| q_mismatch | 1.8 to 2.2 | 1.87 | 1.87 to 2.107 | 2.107 | typical, sample 25 | schematic | met on the schematic |
| ddcc_gain | at most 3 % | 0.5995 | 0.682 to 0.8155 | 2.289 | fast_hot | extracted | met |
| well_forward_bias | -2 to 0.3 V | 0.04403 | 0.04495 | 0.04589 | fast_hot | schematic | met on the schematic |
| thd_lp | at most 2 % | 0.0121 | 0.01678 | 0.02552 | fast_hot | schematic | met on the schematic |
| thd_lp_stretch | at most 0.5 % (stretch) | 0.0121 | 0.01678 | 0.02552 | fast_hot | schematic | met on the schematic (stretch) |
| noise_lp | at most 300 uVrms | 176.8 | 198.3 | 269.7 | fast_hot | schematic | met on the schematic |
| noise_lp_stretch | at most 200 uVrms (stretch) | 176.8 | 198.3 | 269.7 | fast_hot | schematic | missed on the schematic (stretch) |
| power | at most 100 uW | 52.49 | 52.49 | 52.49 | typical | schematic | met on the schematic |
| centre_typical | 9.5 to 10.5 kHz | 9.945 | 9.945 | 9.945 | typical | schematic | met on the schematic |
| function_lp_gain | -1 to 1 dB | -0.08332 | -0.0753 | -0.0651 | fast_hot | schematic | met on the schematic |
| ddcc_phase_margin | at least 45 deg | 54.86 | 58.61 | 61.04 | fast_hot | schematic | met on the schematic |
| local_loop_phase_margin | at least 45 deg | 50.22 | 53.7 | 58.73 | fast_hot | schematic | met on the schematic |
| model_f0_agreement | at most 5 % | 0.7762 | 0.7762 | 0.9311 | fast_hot | model | met on the schematic |
| bank_f_ratio | at most 1 % | 0.09546 | 0.1293 | 0.4843 | fast_hot | schematic | met on the schematic |
| bank_q_ratio | at most 1 % | 0.03252 | 0.04174 | 0.2951 | fast_hot | schematic | met on the schematic |
| bank_load_f_ratio | at most 1 % | 0.08896 | 0.1284 | 0.4836 | fast_hot | schematic | met on the schematic |
| bank_load_q_ratio | at most 1 % | 0.04186 | 0.1276 | 4.81 | fast_hot | schematic | missed on the schematic |
| iref_headroom | at least 0.3 V | 0.3735 | 0.7585 | 1.073 | slow_cold | schematic | met on the schematic |
| iset_pin_low | at least 0.45 V | 0.5485 | 0.9037 | 1.182 | slow_cold | schematic | met on the schematic |
| iset_pin_high | at least 0.25 V | 0.3946 | 0.5525 | 0.7326 | fast_hot | schematic | met on the schematic |
| kick_decay | at most 0.1 | 0.005517 | 0.005517 | 0.01953 | fast_hot | schematic | met on the schematic |
| well_x_offset | at most 30 mV | 0.2444 | 0.2444 | 0.3261 | slow_cold | schematic | met on the schematic |
| well_dc_corner | at most 10 mV | 23.83 | 23.83 | 87.6 | slow_cold | schematic | missed on the schematic |
| well_x_offset_corner | at most 30 mV | 0.2882 | 2.51 | 16.43 | slow_cold | schematic | met on the schematic |
| ddcc_gain_x_swing | at most 3 % | 0.7295 | 0.757 | 3.882 | fast_hot | extracted | missed |
| gp_leakage | at most 20 % | 0.004032 | 0.00614 | 0.01331 | slow_cold | schematic | met on the schematic |
| recovery_nodes | at most 300 mV | 1.706 |  | 1.706 | slow_cold | schematic | met on the schematic |
| recovery_lp_gain | -1 to 1 dB | -0.06675 |  | -0.06675 | slow_cold | schematic | met on the schematic |
| recovery_nodes_mismatch | at most 300 mV | 14.89 |  | 42.21 | slow_cold, sample 2 | schematic | met on the schematic |
| recovery_lp_gain_mismatch | -1 to 1 dB | -0.1076 |  | -0.05858 | slow_cold, sample 3 | schematic | met on the schematic |
| recovery_code_ends | at most 30 mV | 1.135 |  | 1.404 | fast_hot | schematic | met on the schematic |
| startup_power | at most 100 uW | 45.5 | 52.48 | 57.98 | fast_hot | schematic | met on the schematic |
| startup_vcm | at most 20 mV | 0.001505 | 0.01294 | 0.03376 | fast_hot | schematic | met on the schematic |
| ddcc_x_offset | at most 30 mV, standard deviation of 10 samples | 23.09 | 28.96 | 28.96 | typical | extracted | met |
| noise_lp_q2 | at most 300 uVrms (stretch) | 211 | 247.3 | 322 | fast_hot | schematic | missed on the schematic (stretch) |
| low_code_nodes | at most 300 mV |  | no figure |  |  |  | not measured |
| q_high_code | 1.8 to 2.2 | 2.026 |  | 2.026 | slow_cold | schematic | met on the schematic |
| bp_thd_at_f0 | at most 2 % (stretch) | 2.279 |  | 2.279 | slow_cold | schematic | missed on the schematic (stretch) |
| hp_notch_peak | -1 to 1 dB | 3.331 | 3.578 | 3.733 | fast_hot | schematic | missed on the schematic |
| lp_stopband | at least 40 dB | 29.62 | 29.62 | 29.68 | slow_cold | schematic | missed on the schematic |
| model_f0_monotonic | at least 0.5 % | 1.454 | 1.474 | 1.496 | slow_cold | model | met on the schematic |
| model_q_error | at most 10 % | 1.625 | 3.898 | 5.839 | fast_hot | model | met on the schematic |
| powerup_lp_gain | -1 to 1 dB | -0.08208 |  | -0.08208 | fast_hot | schematic | met on the schematic |

Generated by doc/results.py from the clean-clone .ci/run of commit 8d33760 (2026-12-25, 8 cores). Min and Max are the least and the greatest figure over the corners, the mismatch samples and the conditions of the row, and Typical gives the figures at the typical corner. A row whose limit names a statistic has one figure a corner, taken over its samples, so its Max is not the worst single sample. Worst at names the corner, and the sample, of the figure with the least margin to the limit. The status is signoff's. Source 'schematic' means that the bench holds cells simulated from their netlists (the tune bank and the bias), 'extracted' that every cell of the bench was extracted from its layout, and 'model' marks the Verilog-A model against the transistors.
<!-- results: end -->

Only the last line of `signoff run` decides: SIGNOFF PASS is signed off, SIGNOFF OPEN means that everything that failed is on the open list in signoff/pending, and nothing else is signed off. The current verdict is SIGNOFF OPEN, with the items listed there.

## Use

The project needs these tools on the PATH, all present on the machine it was built on:

| Tool | Use |
|---|---|
| signoff | the project's sign-off; judges every bench against the specification's rows |
| ngspice 45 | every simulation |
| OpenVAF | compiles the Verilog-A model for ngspice (the model bench) |
| SKY130 (sky130A) under $PDK_ROOT | device models |
| python3 with venv | measurement code and tests (numpy, scipy, pytest, matplotlib from PyPI) |
| $PYTHON_EXE with the klayout module | the layout script |
| Magic, netgen, KLayout | DRC, LVS and extraction inside signoff |

Two commands do everything on a fresh machine:

```
make          # Python environment, then every bench of biquad.toml at typical, its figures and the missed rows
make check    # pytest, the layout, signoff run on biquad.toml and ddccta.toml, then the open list
make crossings  # every biquad and block bench at the crossings of the ranges (long, outside CI)
make crossings-powerup  # biquad decks solved from their power-up state at the crossings (outside CI)
make settle-mismatch  # the power-up and settle release over 30 mismatch samples (outside CI)
make noise-cases      # noise at fast_hot on the schematic and extracted DDCCTA, as test cases
make model-records    # the model's f0 by Q grid, THD, temperature and dynamic-range records (outside CI)
```

`make check` is the test command, and `.ci/run` calls it on a clean clone. It draws the layout (`make layout`, with the EDA Python in $PYTHON_EXE), then runs signoff on biquad.toml and ddccta.toml. It fails on SIGNOFF FAIL or ERROR of either and passes on PASS or OPEN. `make` runs every bench of signoff/biquad.toml at typical, each once without mismatch (the sign-off runs the mismatch samples), prints every figure and ends with the rows that miss; it fails only when a bench gives no figure. `make CORNER=slow_cold` runs the same set at another corner. `make crossings` runs every bench once at the crossings of process, supply and temperature that the specification's ranges allow, outside CI, and takes hours on four cores; doc/crossings.rst gives the results. `make crossings-op` solves only the operating points of every biquad deck there, with the block benches whole, in about three CPU-hours. `make settle-mismatch` runs the recovery bench at slow_cold over 30 fixed-seed mismatch samples, about 25 CPU-minutes, and rewrites Table 1 of "plume-biquad: power-up and settle release, mismatch"; the sign-off runs the first three of them. `make model-records` runs the model bench at the three corners and over temperature, and the resp, noise and thd benches on transistors at typical, then writes the records of doc/records and the datasheet's curves through the fitted model, in about 12 minutes on three cores (the run of commit 80b1792).

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one block a file: ddcc, ta, tune_bank, bulk_bias (leaf cells), ddccta, ddcc_wells, bias_loops and biquad (levels above) |
| benches/ | ngspice decks of every row, the block benches, and measure.py, which turns their tables into figures |
| model/ | ddccta.va and tune_bank.va (Verilog-A for OpenVAF), the characterisation decks, fit.py, bench.py (the model bench) and records.py (the long records) |
| signoff/ | the *.limits.toml files (copies of the locked rows and corners; those of tune_bank, bulk_bias and integrator_caps wait for their layouts), biquad.toml (benches and project rows), ddccta.toml (DRC, LVS and extraction of the drawn cells), pending (open items) |
| layout/ | ddccta.py, which draws the DDCC and the TA on the kit's layers (klayout.db), and plot.py, which makes doc/ddccta_layout.png |
| tests/ | pytest of measure.py, cases/ (inputs written here), faults/ (planted faults) |
| doc/ | datasheet, design review, design notes, crossings and settle-mismatch results, records/ (the model's records), plots |

## Open items

signoff/pending lists what is not met or not built, each with its reason. Among them are the DDCC tracking with x swinging 0.3 V when hot, the response above the band, the off-leg leakage of the Q bank at 85 C and the low-code operating point under mismatch.
