# TA: push-pull op output lagged 5 degrees at 10 kHz

## 1. Cause

The first cut drove op push-pull: the NMOS sink copied the tp half and the PMOS source copied the tn half through an NMOS turn and a PMOS diode. The PMOS units must hold 170 um2 for matching, so the turn node carried about 1 pF at 60 nA. The op current then lagged the input by 5.2 degrees at 10 kHz (-3 dB at 105 kHz) at Iset = 100 nA. Both integrators of the filter use op, and an excess phase phi in each raises Q to Q / (1 - 2 Q phi), so a set Q of 2 would read about 3.

## 2. Fix

The two tails are separate, so the tp half carries exactly It plus the degeneration current. op is therefore taken from that half alone: one NMOS unit copies it, and a PMOS DC source of the same six bias units as the tail supplies It. Only one mirror node sits in the op path, and the pair current rises to 1.2 Iset to keep g. The on output stays push-pull, because a phase error in the damping path moves f0 only by about phi / (2 Q) and leaves Q unchanged to first order.

Table 1 gives the phase of the op current at 10 kHz and Iset = 100 nA after the fix.

| Corner | g_ph10k_deg | on_ph10k_deg |
|---|---|---|
| typical | +0.12 | -2.23 |
| slow_cold | +0.28 | -1.99 |
| fast_hot | -0.04 | -2.40 |

The small lead comes from gate-drain feedthrough. Like the mirror lag it scales with f / Iset, so it is the same at every code for a signal at f0.

## 3. Run

A scratch deck of the first cut through signoff sim at typical (AC of the op current), then ta_block at each corner.
