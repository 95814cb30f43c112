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

<!-- results: begin -->
<!-- results: end -->

Only the last line of `signoff run` decides: SIGNOFF PASS is signed off, SIGNOFF OPEN means that everything that failed is on the open list in signoff/pending, and nothing else is signed off. The current verdict is SIGNOFF OPEN, with the items listed there.

## Use

The project needs these tools on the PATH, all present on the machine it was built on:

| Tool | Use |
|---|---|
| signoff | the project's sign-off; judges every bench against the specification's rows |
| ngspice 45 | every simulation |
| SKY130 (sky130A) under $PDK_ROOT | device models |
| python3 with venv | measurement code and tests (numpy, scipy, pytest, matplotlib from PyPI) |
| $PYTHON_EXE with the klayout module | the layout script |
| Magic, netgen, KLayout | DRC, LVS and extraction inside signoff |

Two commands do everything on a fresh machine:

```
make          # Python environment, then every biquad bench at typical with its figures
make check    # pytest, the layout, signoff run on biquad.toml and ddccta.toml, then the open list
make crossings  # every biquad and block bench at the crossings of the ranges (long, outside CI)
```

`make check` is the test command, and `.ci/run` calls it on a clean clone. It draws the layout (`make layout`, with the EDA Python in $PYTHON_EXE), then runs signoff on biquad.toml and ddccta.toml. It fails on SIGNOFF FAIL or ERROR of either and passes on PASS or OPEN. `make CORNER=slow_cold` runs the typical set at another corner. `make crossings` runs every bench once at the crossings of process, supply and temperature that the specification's ranges allow, outside CI, and takes hours on four cores; doc/crossings.rst gives the results.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one block a file: ddcc, ta, tune_bank, bulk_bias (leaf cells), ddccta, ddcc_wells, bias_loops and biquad (levels above) |
| benches/ | ngspice decks of every row, the block benches, and measure.py, which turns their tables into figures |
| signoff/ | biquad.limits.toml and ddccta.limits.toml (copies of the locked rows), biquad.toml (benches and project rows), ddccta.toml (DRC, LVS and extraction of the drawn cells), pending (open items) |
| layout/ | ddccta.py, which draws the DDCC and the TA on the kit's layers (klayout.db), and plot.py, which makes doc/ddccta_layout.png |
| tests/ | pytest of measure.py, cases/ (inputs written here), faults/ (planted faults) |
| doc/ | datasheet, design review, design notes, plots |

## Open items

signoff/pending lists what is not met or not built, each with its reason. Among them are the DDCC x offset under mismatch (out of reach with this input network), the DDCC tracking with x swinging 0.3 V when hot, the response above the band, the Verilog-A model and its bench, and the planted model fault.
