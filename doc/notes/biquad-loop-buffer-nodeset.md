# Loop bench: every other solve fell back to a transient point at slow_cold

## 1. Cause

With the FVF probes in place and the vcm buffer at its larger currents, every solve of the loop bench at slow_cold started with gmin stepping, and every other one failed gmin and source stepping and fell back to a transient point (9 of 17 solves). The post refused the run. Either change alone converged in all solves: without the FVF probes 11 of 11, and with the first buffer sizing 15 of 15. The whole biquad converges only narrowly at -40 C, where the wells and the pull-up gates hang on about 1e17 Ohm.

## 2. Fix

Nodesets on the buffer nodes mid, t1, o1 and oa in the fixture, next to those of the DDCCs. All 17 solves of the loop bench then converged at slow_cold. Turning the FVF probe round (sense port on the plus side) converged as well, but the nodesets also serve every other biquad bench and keep both probes of each DDCC in the same orientation.

## 3. Run

A scratch copy of the loop bench with one-point AC sweeps through signoff sim at slow_cold, in five forms: as built, without the FVF probes, with the first buffer sizing, with the FVF probe turned round, and with the buffer nodesets. The count of "Transient op started" in each log gave the result. Then the loop bench at slow_cold.
