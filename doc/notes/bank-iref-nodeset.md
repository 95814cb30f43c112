# Noise bench: Sparse solve lost after the top-diode change

## 1. Cause

After the top diode of the tune bank went from 0.42/8 to 2/2 (for the room of the iref pin), the noise and noise47 benches fell back to a transient operating point at typical in both Sparse solves of their noise analyses, while the seven KLU solves of the same deck converged. `make` on a clean clone of commit e371b22 showed it, and so did the noise run of `make model-records` there. The fixture's nodeset put iref at vdd - 0.62 V, the value of the old diode; the new one sits at vdd - 0.76 V at typical (1.04 V), so the guess was 0.14 V off, and the Sparse solver's gmin stepping no longer found the point from it.

## 2. Fix

The nodeset of iref is vdd - 0.76 V (benches/fixture.sp). With it noise and noise47 solve at the three corners: noise_lp 198.3, 176.8 and 269.7 uVrms, noise_lp_q2 247.3, 211.0 and 322.0 uVrms (signoff sim of both benches at the three corners on the fixed fixture).

## 3. Check

model/records.py now refuses a noise, thd or bpthd run whose operating point fell back, as the benches' own posts do; the first records of commit e371b22 had taken the noise figure from the fallback run.
