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
| Row | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| f0_reach_low | at most 4 kHz | 0.534 | 0.5622 | 0.5291 | met on the schematic |
| f0_reach_high | at least 16 kHz | 29.74 | 29.41 | 30.09 | met on the schematic |
| f0_shift_with_q | at most 5 % | 3.217 | 3.287 | 3.105 | met on the schematic |
| q_mismatch | 1.8 to 2.2 | 1.864 to 2.106 |  |  | met on the schematic |
| ddcc_gain | at most 3 % | 0.682 to 0.8155 | 0.5995 to 0.9023 | 0.9444 to 2.289 | met |
| well_forward_bias | -2 to 0.3 V | 0.04495 | 0.04403 | 0.04589 | met on the schematic |
| thd_lp | at most 2 % | 0.01677 | 0.01208 | 0.02548 | met on the schematic |
| thd_lp_stretch | at most 0.5 % (stretch) | 0.01677 | 0.01208 | 0.02548 | met on the schematic (stretch) |
| noise_lp | at most 300 uVrms | 198.3 | 176.8 | 269.7 | met on the schematic |
| noise_lp_stretch | at most 200 uVrms (stretch) | 198.3 | 176.8 | 269.7 | missed on the schematic (stretch) |
| power | at most 100 uW | 52.49 |  |  | met on the schematic |
| centre_typical | 9.5 to 10.5 kHz | 9.951 |  |  | met on the schematic |
| function_lp_gain | -1 to 1 dB | -0.07531 | -0.06509 | -0.08332 | met on the schematic |
| ddcc_phase_margin | at least 45 deg | 58.61 | 61.04 | 54.87 | met on the schematic |
| local_loop_phase_margin | at least 45 deg | 53.7 | 58.72 | 50.22 | met on the schematic |
| model_f0_agreement | at most 5 % | no figure |  |  | not measured |
| bank_f_ratio | at most 1 % | 0.1931 | 0.1321 | 0.5535 | met on the schematic |
| bank_q_ratio | at most 1 % | 0.03768 | 0.03015 | 0.2797 | met on the schematic |
| bank_load_f_ratio | at most 1 % | 0.1922 | 0.1307 | 0.5541 | met on the schematic |
| bank_load_q_ratio | at most 1 % | 0.1251 | 0.04059 | 4.803 | missed on the schematic |
| iset_pin_low | at least 0.45 V | 0.9036 | 0.5485 | 1.182 | met on the schematic |
| iset_pin_high | at least 0.25 V | 0.5525 | 0.7326 | 0.3946 | met on the schematic |
| kick_decay | at most 0.1 | 0.00697 | 0.004154 | 0.01942 | met on the schematic |
| well_x_offset | at most 30 mV | 0.2194 | 0.3341 | 0.2805 | met on the schematic |
| well_dc_corner | at most 10 mV | 24.98 | 87.6 | 48.2 | missed on the schematic |
| well_x_offset_corner | at most 30 mV | 4.037 | 16.49 | 0.2805 | met on the schematic |
| ddcc_gain_x_swing | at most 3 % | 0.757 | 0.7295 | 3.882 | missed |
| gp_leakage | at most 20 % | 0.00614 | 0.01331 | 0.004032 | met on the schematic |
| recovery_nodes | at most 300 mV |  | 3.639 |  | met on the schematic |
| recovery_lp_gain | -1 to 1 dB |  | -0.06673 |  | met on the schematic |
| recovery_nodes_mismatch | at most 300 mV |  | 14.34 to 47.5 |  | met on the schematic |
| recovery_lp_gain_mismatch | -1 to 1 dB |  | -0.108 to -0.05574 |  | met on the schematic |
| startup_power | at most 100 uW | 52.48 | 45.5 | 57.98 | met on the schematic |
| startup_vcm | at most 20 mV | 0.01294 | 0.001505 | 0.03376 | met on the schematic |
| ddcc_x_offset | at most 30 mV | 28.96 |  | 23.09 | met |
| noise_lp_q2 | at most 300 uVrms (stretch) | 247.3 | 211 | 322.1 | missed on the schematic (stretch) |
| low_code_nodes | at most 300 mV | no figure |  |  | not measured |
| q_high_code | 1.8 to 2.2 |  | 2.026 |  | met on the schematic |
| bp_thd_at_f0 | at most 2 % (stretch) |  | 2.278 |  | missed on the schematic (stretch) |
| hp_notch_peak | -1 to 1 dB | 3.578 | 3.331 | 3.734 | missed on the schematic |
| lp_stopband | at least 40 dB | 29.63 | 29.62 | 29.68 | missed on the schematic |

Generated by doc/results.py from the clean-clone .ci/run of commit bb3244a (2026-12-25, 8 cores). A range is the least and the greatest figure at that corner (mismatch samples, or conditions of the row). The status is signoff's; it says 'on the schematic' because the tune bank and the bias are simulated from their netlists.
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

`make check` is the test command, and `.ci/run` calls it on a clean clone. It draws the layout (`make layout`, with the EDA Python in $PYTHON_EXE), then runs signoff on biquad.toml and ddccta.toml. It fails on SIGNOFF FAIL or ERROR of either and passes on PASS or OPEN. `make` runs every bench of signoff/biquad.toml at typical (mismatch samples included, about 20 minutes on four cores), prints every figure and ends with the rows that miss; it fails only when a bench gives no figure. `make CORNER=slow_cold` runs the same set at another corner. `make crossings` runs every bench once at the crossings of process, supply and temperature that the specification's ranges allow, outside CI, and takes hours on four cores; doc/crossings.rst gives the results. `make crossings-op` solves only the operating points of every biquad deck there, with the block benches whole, in about three CPU-hours. `make settle-mismatch` runs the recovery bench at slow_cold over 30 fixed-seed mismatch samples, about 25 CPU-minutes, and rewrites Table 1 of "plume-biquad: power-up and settle release, mismatch"; the sign-off runs the first three of them. `make model-records` runs the model bench at the three corners and over temperature, and the resp, noise and thd benches on transistors at typical, then writes the records of doc/records and the datasheet's curves through the fitted model, in about 12 minutes on three cores (the run of commit 80b1792).

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one block a file: ddcc, ta, tune_bank, bulk_bias (leaf cells), ddccta, ddcc_wells, bias_loops and biquad (levels above) |
| benches/ | ngspice decks of every row, the block benches, and measure.py, which turns their tables into figures |
| model/ | ddccta.va and tune_bank.va (Verilog-A for OpenVAF), the characterisation decks, fit.py, bench.py (the model bench) and records.py (the long records) |
| signoff/ | biquad.limits.toml and ddccta.limits.toml (copies of the locked rows), biquad.toml (benches and project rows), ddccta.toml (DRC, LVS and extraction of the drawn cells), pending (open items) |
| layout/ | ddccta.py, which draws the DDCC and the TA on the kit's layers (klayout.db), and plot.py, which makes doc/ddccta_layout.png |
| tests/ | pytest of measure.py, cases/ (inputs written here), faults/ (planted faults) |
| doc/ | datasheet, design review, design notes, crossings and settle-mismatch results, records/ (the model's records), plots |

## Open items

signoff/pending lists what is not met or not built, each with its reason. Among them are the DDCC tracking with x swinging 0.3 V when hot, the response above the band, the off-leg leakage of the Q bank at 85 C and the low-code operating point under mismatch.
