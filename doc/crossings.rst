.. --------------------------------------------------------------------------
.. crossings.rst  benches at the process, supply and temperature crossings
.. --------------------------------------------------------------------------

=======================================================
plume-biquad: process, supply and temperature crossings
=======================================================

1. Conditions
=============

plume-biquad is signed off at three locked corners: typical (tt, 1.8 V,
27 C), slow_cold (ss, 1.6 V, -40 C, res and cap high) and fast_hot (ff,
1.95 V, 85 C, res and cap low). The specification allows any supply from
1.6 V to 1.95 V and any temperature from -40 C to 85 C on every process, so
the benches are also run once at the crossings of those ranges, outside the
sign-off. The ss and ff crossings keep the passives of slow_cold and
fast_hot, and two more crossings set the passives against the transistors.
Table 1 lists them.

.. list-table:: Table 1. Crossings
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - res and cap
     - Run from
   * - ss_hot_low
     - ss
     - 1.6 V
     - 85 C
     - high
     - slow_cold
   * - ss_hot_high
     - ss
     - 1.95 V
     - 85 C
     - high
     - slow_cold
   * - ss_cold_high
     - ss
     - 1.95 V
     - -40 C
     - high
     - slow_cold
   * - ss_cold_low
     - ss
     - 1.6 V
     - -40 C
     - high
     - slow_cold (the same conditions)
   * - ff_cold_low
     - ff
     - 1.6 V
     - -40 C
     - low
     - fast_hot
   * - ff_cold_high
     - ff
     - 1.95 V
     - -40 C
     - low
     - fast_hot
   * - ff_hot_low
     - ff
     - 1.6 V
     - 85 C
     - low
     - fast_hot
   * - ff_hot_high
     - ff
     - 1.95 V
     - 85 C
     - low
     - fast_hot (the same conditions)
   * - tt_cold
     - tt
     - 1.8 V
     - -40 C
     - typical
     - typical
   * - tt_hot
     - tt
     - 1.8 V
     - 85 C
     - typical
     - typical
   * - ff_passive_high
     - ff
     - 1.8 V
     - 27 C
     - high
     - own corner
   * - ss_passive_low
     - ss
     - 1.8 V
     - 27 C
     - low
     - own corner

The first ten are runs of the locked corner with the supply and temperature
moved (``signoff sim signoff/biquad.toml BENCH --corner CORNER --at temp=T
--at vdd=V``). ``--at`` moves only the supply, the temperature and deck
parameters, so the last two are corners of a configuration that includes
signoff/biquad.toml and adds them. It is written to build/crossings/passive.toml
by the run and is accepted by ``signoff sim``.

Every biquad bench whose figures pass through the operating-point check of
the measurement code is run: resp, well, lowcode, power, qmatch, tune, qstep,
qhigh, loop, noise, kick, thd and bpthd. qmatch and lowcode run once
without mismatch (``--samples 0``, section 4). The block benches are
ddcc_gain, ta_block, bias_block and bank_codes. Each run is one ngspice thread (``-j 1``), and
at most four run at once.

2. Results
==========

Table 2 gives one entry a run. "met" means that every row of the bench
that binds at the crossing holds. "missed" gives the figure and the limit of
each row that does not hold. "no operating point" means that ngspice fell
back to a transient operating point outside the warm-up solve, which the
measurement code refuses, or, for a block bench, anywhere in its log.
"ran, no row" is a block bench with no row of its own, or a bench whose
mismatch rows were left out, with its figure. A figure in brackets belongs to
a row that binds at another corner, temperature or supply only, and is no
miss. "not run" is a run that was not made (section 4).

.. list-table:: Table 2. Benches at the crossings
   :header-rows: 1
   :stub-columns: 1

   * - Crossing
     - resp
     - ddcc_gain
     - ta_block
     - bias_block
     - well
     - lowcode
     - power
     - qmatch
     - tune
     - qstep
     - qhigh
     - loop
     - noise
     - kick
     - thd
     - bpthd
     - bank_codes
   * - ss_hot_low
     - met [centre_typical 8.20919 kHz, row at typical]
     - met
     - ran, no row
     - ran, no row
     - met
     - ran, no row: node_offset_mv = 22.788
     - met
     - ran, no row: q = 1.9815
     - met
     - met
     - met
     - not run
     - not run
     - not run
     - not run
     - not run
     - met
   * - ss_hot_high
     - met [centre_typical 8.20913 kHz, row at typical]
     - met
     - ran, no row
     - ran, no row
     - met
     - ran, no row: node_offset_mv = 21.955
     - met
     - ran, no row: q = 1.9804
     - met
     - met
     - met
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
   * - ss_cold_high
     - met
     - met
     - ran, no row
     - ran, no row
     - met [well_x_offset 54.8726 mV, row at 85 C]
     - ran, no row: node_offset_mv = 23.619
     - met
     - no operating point
     - no operating point
     - no operating point
     - met
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
   * - ff_cold_low
     - met [centre_typical 12.054 kHz, row at typical]
     - met
     - ran, no row
     - ran, no row
     - met
     - ran, no row: node_offset_mv = 11.733
     - met
     - ran, no row: q = 1.9273
     - met
     - met
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
   * - ff_cold_high
     - no operating point
     - met
     - ran, no row
     - ran, no row
     - no operating point
     - no operating point
     - no operating point
     - no operating point
     - no operating point
     - no operating point
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
   * - ff_hot_low
     - met
     - met
     - ran, no row
     - ran, no row
     - met
     - ran, no row: node_offset_mv = 26.174
     - met
     - ran, no row: q = 1.9951
     - met
     - met
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - met
   * - tt_cold
     - met [centre_typical 10.9613 kHz, row at typical]
     - met
     - ran, no row
     - ran, no row
     - met [well_x_offset 30.674 mV, row at 85 C]
     - ran, no row: node_offset_mv = 29.993
     - met
     - no operating point
     - no operating point
     - no operating point
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
   * - tt_hot
     - met [centre_typical 9.05215 kHz, row at typical]
     - met
     - ran, no row
     - ran, no row
     - met
     - ran, no row: node_offset_mv = 24.076
     - met
     - ran, no row: q = 1.986
     - met
     - met
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
   * - ff_passive_high
     - met [centre_typical 8.84229 kHz, row at typical]
     - met
     - ran, no row
     - ran, no row
     - met
     - ran, no row: node_offset_mv = 2.7449
     - met
     - ran, no row: q = 1.974
     - met
     - met
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
   * - ss_passive_low
     - met [centre_typical 11.322 kHz, row at typical]
     - met
     - ran, no row
     - ran, no row
     - met
     - ran, no row: node_offset_mv = 3.9005
     - met
     - ran, no row: q = 1.9403
     - met
     - met
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
   * - ss_cold_low
     - met
     - met
     - ran, no row
     - ran, no row
     - met
     - ran, no row: node_offset_mv = 12.319
     - met
     - ran, no row: q = 1.9204
     - met
     - met
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
   * - ff_hot_high
     - met
     - met
     - ran, no row
     - ran, no row
     - met
     - ran, no row: node_offset_mv = 25.579
     - met
     - ran, no row: q = 1.9941
     - met
     - met
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run

Every run was made by ``make crossings`` and by the command under it,
``benches/crossings.py run``, resumed with ``--resume`` after a cut, at the
commits of Table 3. They differ from commit 42bc40a in benches/ddcc_gain.sp
only, and every ddcc_gain run was made at 9e3ed50 or later. The command of
each run is the first line of build/crossings/CROSSING/BENCH.log, for example
``signoff sim signoff/biquad.toml well --corner slow_cold --at temp=-40 --at
vdd=1.95 -j 1 --out build/crossings/ss_cold_high/well``. The runs of the
table took 223 min of CPU time.

.. list-table:: Table 3. Runs of the table
   :header-rows: 1

   * - Commit
     - Command
     - Runs
   * - 6037359
     - ``make crossings``
     - resp at ten crossings
   * - 534a0ec
     - ``benches/crossings.py run --jobs 3 --resume``
     - resp at the two others, ta_block and bias_block
   * - 9e3ed50
     - ``benches/crossings.py run --jobs 3 --resume``
     - ddcc_gain, well, power at one crossing
   * - a4dccaa
     - ``benches/crossings.py run --jobs 3 --resume``, and
       ``--jobs 1 --resume --benches bank_codes``
     - lowcode, power, qmatch, tune, qstep, qhigh, bank_codes

2.1 The current cells with the KLU solver
-----------------------------------------

Table 2 is of the first repaired cell on the schematic with the Sparse
solver. resp, power and tune were run again at every crossing on the drawn
DDCC and TA, extracted, with the KLU solver and a DC iteration limit of 1000
(``benches/crossings.py run --jobs 2 --benches resp,power,tune`` on commit
19accbc with the solver line of the next commit, which the run records as
19accbc-dirty). Table 5 gives the result. The other benches are not run
again at the crossings yet.

.. list-table:: Table 5. resp, power and tune at the crossings, KLU solver
   :header-rows: 1

   * - Crossing
     - resp
     - power
     - tune
   * - ss_hot_low, ss_hot_high, ss_cold_high, ss_cold_low, ff_cold_low,
       ff_hot_low, ff_hot_high, tt_cold, tt_hot, ff_passive_high,
       ss_passive_low
     - missed: hp_notch_peak (3.26 dB to 3.77 dB) and lp_stopband
       (29.2 dB to 30.3 dB), the pending rows of the locked corners
     - met
     - met
   * - ff_cold_high
     - no operating point
     - no operating point
     - no operating point

With the default limit of 100 the same run had lost every deck at
ff_passive_high and tune at ss_cold_high and ss_passive_low; with Sparse
and 1000 those decks solve too. At ff_cold_high no setting tried gives a
point (section 3.1).

2.2 Operating points of every deck, rewired summers
---------------------------------------------------

``benches/crossings.py run --op`` (``make crossings-op``) turns every biquad
deck into one that solves its operating points only, at each code that the
deck sets, and prints the worst filter node's distance from vcm; the block
benches run whole. It was run at all twelve crossings on commit 4a448e2,
whose summers were rewired (design note on the summer wells) and have since
been withdrawn, so it stands for that circuit; bias_block ran with the deck
of commit 9f0a888, whose noise analysis goes back to Sparse. The 228 runs
took 183 CPU minutes. Table 6 lists every run without a true point or with a
missed row. Every other run solved. The worst filter node was within 20 mV of vcm
at 85 C and 27 C, and 35 mV to 73 mV from it at -40 C.

.. list-table:: Table 6. Operating-point runs that failed, rewired summers
   :header-rows: 1

   * - Crossing
     - Runs with no operating point
     - Rows missed
   * - ss_cold_high
     - resp, well, power, tune, qstep, noise, noise47, kick, thd, bpthd,
       gpbias (lowcode, qmatch, qhigh and loop solve)
     -
   * - ff_cold_high
     - lowcode, tune, qstep, qhigh, loop, noise, noise47, bpthd (resp,
       power, qmatch, kick, thd and gpbias solve)
     -
   * - ff_cold_low
     - noise (its Sparse solve for the noise analysis)
     -
   * - tt_cold
     - noise, noise47 (the Sparse solve)
     -
   * - ss_hot_low, ff_hot_low
     -
     - ddcc_gain_x_swing 4.36 % and 3.86 %, the pending row at 1.6 V

2.3 Operating points of every deck, present circuit
---------------------------------------------------

The same run on commit bb3244a, whose summers and bank are those of the
locked-corner sign-off, took 228 runs and 185 CPU minutes. Table 7 lists
every run without a true point or with a missed row. Every other run solved.
The worst filter node was within 12 mV of vcm at 85 C and 27 C, and within
78 mV of it at -40 C.

.. list-table:: Table 7. Operating-point runs that failed, present circuit
   :header-rows: 1

   * - Crossing
     - Runs with no operating point
     - Rows missed
   * - ff_cold_high
     - all fifteen biquad decks
     -
   * - ss_cold_high, tt_cold
     - noise, noise47 (the Sparse solve of the noise analysis)
     -
   * - ss_passive_low
     - noise (the Sparse solve)
     -
   * - ss_hot_low, ff_hot_low
     -
     - ddcc_gain_x_swing 4.44 % and 3.88 %, the pending row at 1.6 V

The block benches (ddcc_gain, ta_block, bias_block, bank_codes) solve at
every crossing.

2.4 Decks started from the power-up state
-----------------------------------------

``benches/crossings.py run --powerup`` (``make crossings-powerup``) runs
each deck through the power-up command bench: the recovery power-up at the
deck's codes, then, for a deck with a DC solve, a 3000 s transient that lets
the released wells drain to the point that the junction gmin sets, and the
committed deck from there by nodesets, or by .ic for a deck of transients
alone (design note "Biquad decks started from the power-up state"). It ran
resp, power, qmatch without mismatch, tune and qstep at the three cold
crossings at the high supply and at tt_cold, and noise and thd at every
crossing: 39 runs on commit 26782db, 74.4 CPU minutes. Table 8 lists what
has a point and what has none.

.. list-table:: Table 8. Decks started from the power-up state
   :header-rows: 1

   * - Crossing
     - With a point
     - No point
   * - ff_cold_high
     - power (57.6 uW), qmatch (Q 1.961), thd (LP gain -0.082 dB, f0 of
       the tones 12.01 kHz)
     - resp, tune (both codes), qstep, noise: the DC solve from the drained
       point falls back
   * - ss_cold_high
     - resp (f0 10.025 kHz, Q 0.697), power, qmatch (Q 1.950), tune (0.561
       kHz and 29.34 kHz), qstep (3.26 %), thd
     - noise (the Sparse solve of the noise analysis)
   * - tt_cold
     - resp (f0 10.934 kHz, Q 0.696), power, qmatch (Q 1.955), tune (0.613
       kHz and 31.96 kHz), qstep (3.18 %), thd
     - noise (the Sparse solve of the noise analysis)
   * - the nine other crossings
     - noise (176.8 uVrms to 270.4 uVrms) and thd (0.009 % to 0.021 %, LP
       gain -0.067 dB to -0.083 dB) at every one
     -

The sign-off holds the power-up start at ff, -40 C, 1.95 V in the project
row powerup_lp_gain (the thd deck from the power-up state, with f0 of the
tones printed beside it).

3. Misses
=========

3.1 No operating point at -40 C
-------------------------------

At ff, -40 C, 1.95 V every biquad bench that was run falls back to a
transient operating point in its warm-up and in its measured solves, after
plain Newton, dynamic gmin, true gmin and source stepping have failed. The
measurement code refuses each of them. The log of resp shows, among other lines::

   measured operating point
   Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
   Warning: Dynamic gmin stepping failed
   Warning: True gmin stepping failed
   Warning: source stepping failed
   Note: Transient op started

At tt, -40 C, 1.8 V and at ss, -40 C, 1.95 V the same happens only at some
codes. The nominal point (f = 19, q = 16) and the lowest codes (f = 0, q = 0)
converge there, while qmatch and qstep fall back at q = 47 and tune at
f = 63 (at ss also at f = 0). qhigh (f = 63, q = 47) converges at ss. The lone DDCC (ddcc_gain) had the same failure at ff, -40 C,
1.95 V with 1000 DC iterations and converges with 10000. For the whole
biquad, nodesets on vcm and on the half-supply divider, a warm-up with the
settle pin held high and then released in the same control section, a
warm-up at 27 C carried to -40 C, and itl1 of 10000 with or without itl2 of
1000 were all tried, and none gave a point. At -40 C the DC feedback of each
DDCC passes only through its cut-off pseudo-resistors, near 1e17 Ohm, so its
wells hang on the gmin of the junctions around them, and three converged
solves of the same DDCC point put x 40 mV apart.

The released point exists at f = 19 and f = 0 (q = 16). A solve with the
settle pin held converges, and the released solve converges too when every
node voltage of the held solve is given to it as a nodeset. The wells then
sit 140 mV below vcm, and resp and power on that point pass the measurement
code. The plain benches cannot carry node voltages from one solve into the
next, so they still fall back. At f = 63 the solve with the settle pin held
falls back as well. The design note "Biquad at -40 C: no operating point at
some crossings and codes" gives the runs. A command bench now starts a deck
from the power-up state, with two or three ngspice runs (section 2.4).

3.2 x offset of the wells at -40 C
----------------------------------

The well bench prints the x offset that the well DC errors give. Its row
well_x_offset limits it to 30 mV at 85 C, so at a crossing at -40 C the row
does not bind and the table shows the figure in brackets. The same figure
is judged at the corner temperature by the row well_x_offset_corner, which
is on the open list. At the crossings it reaches 54.9 mV at ss, -40 C, 1.95 V
and 30.7 mV at tt, -40 C, 1.8 V, against 12.4 mV at ss, -40 C, 1.6 V.

3.3 Rows bound to a corner
--------------------------

centre_typical (f0 at the nominal code, 9.5 kHz to 10.5 kHz) binds at the
typical corner alone, because other corners are held by the tuning rows. At
the crossings f0 at the nominal code lies between 8.2 kHz and 12.1 kHz, and
the table gives it in brackets. The power row also binds at typical alone,
and its figure (38.7 uW to 50.4 uW) is within the limit at every crossing
with an operating point.

4. Runs not made
================

The whole list is 204 runs and does not fit in one pass of about 100 minutes
on four cores, so the runs were ordered to put the operating point first: resp at every
crossing, the short block benches, then the biquad benches from the shortest
to the longest, with bank_codes (256 solves, about 18 min a crossing) last.
The table holds 125 runs. These were not made:

- loop, noise, kick, thd and bpthd at every crossing;
- qhigh at ff_cold_low, ff_cold_high, ff_hot_low, tt_cold, tt_hot,
  ff_passive_high, ss_passive_low, ss_cold_low and ff_hot_high;
- bank_codes at every crossing but ss_hot_low and ff_hot_low.

``signoff sim`` refuses ``--samples 1`` ("--at takes NAME=VALUES, and
--samples 0, or 2 or more"). qmatch and lowcode therefore run with
``--samples 0``, which leaves out their mismatch rows and runs each bench
once without mismatch, so no row judges them and Table 2 gives their figure.
