# bulk_bias: vcm buffer output impedance lifted hp and notch above the band

## 1. Cause

In place, the signal drives current into vcm through the well capacitors of the three DDCCs and through the TA gates. The vcm buffer ran at 100 nA in its tail and 400 nA in its output stage, with 3.5 pF of Miller capacitance. Its output impedance rose above its 60 kHz loop bandwidth toward 1 / gm of the output stage and peaked at 242 kOhm near 94 kHz into 4.5 pF (bias_block). In the resp bench hp rose to 7.7 dB and notch to 6.8 dB near 220 kHz, and lp came back to -30.9 dB at 200 kHz.

## 2. Fix

The tail went to 400 nA and the output stage to 3.2 uA, with loads of 8/8 and an output device of eight 8/4 fingers so that the output gate stays at the mirror voltage. The larger output gm moved the output pole up, so Cc came down to 2.5 pF for a wider loop. A 5 pF decoupling MIM on vcm was tried and lowered the standalone margin to 51 deg while the hp peak rose by 0.1 dB, so it was left out.

Table 1 gives the buffer figures at typical before and after the change.

| Figure | Before | After |
|---|---|---|
| output impedance peak (bias_block) | 242 kOhm | 31 kOhm |
| vcm systematic offset (bias_block) | 0.13 mV | 0.03 mV |
| vcm noise, 10 Hz to 20 kHz (bias_block) | 37.4 uVrms | 25.5 uVrms |
| block supply current (bias_block) | 1.5 uA | 5.3 uA |
| vcm loop in place (loop) | 62.8 deg at 61 kHz | 59.0 deg at 317 kHz |
| hp and notch peak above 20 kHz (resp) | 7.7 dB and 6.8 dB | 3.3 dB and 3.6 dB |
| lp gain at 200 kHz (resp) | -30.9 dB | -39.0 dB |

In place the vcm loop has 59.0 deg (typical), 63.9 deg (slow_cold) and 55.3 deg (fast_hot). Alone, probed at the buffer input with 4.5 pF on vcm, it has 59.9 deg, 63.9 deg and 57.2 deg. The hp and notch peak that remains comes from node r (Biquad: hp and notch rise by 3 dB near 270 kHz with vcm held ideal).

## 3. Run

A scratch copy of the bias_block bench with a Tian probe at the buffer input, at each corner, for each of four sizings; resp at typical for each; then bias_block, loop and resp at typical on the chosen sizing.
