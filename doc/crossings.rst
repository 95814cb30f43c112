.. --------------------------------------------------------------------------
.. crossings.rst  benches at the process, supply and temperature crossings
.. --------------------------------------------------------------------------

=====================================================
plume-biquad: process, supply and temperature crossings
=====================================================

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
qhigh, loop, noise, kick, thd and bpthd. qmatch and lowcode run with one
mismatch sample (``--samples 1``). The block benches are ddcc_gain, ta_block,
bias_block and bank_codes. Each run is one ngspice thread (``-j 1``), and
at most four run at once.

2. Results
==========

RESULTS

3. Misses
=========

MISSES

4. Runs not made
================

NOTMADE
