# Model: third-order response at the lowest Q codes

## 1. Finding

The first model sweep could not read f0 at Q code 0 (f0 code 19, typical): the LP phase never reached -90 deg. The band-pass response there had a second peak of 0 dB near 43 kHz with a Q of about 3.9, where the ideal filter has Q = 1/24 and no peak.

Node r is held by the on output of TA3 alone, a conductance of 4 g_q, against about 2 pF of input capacitors, TA gates and drains. At Q code 0, g_q is g_f / 24, about 26 nS at f0 code 19, so the pole of node r falls near 8 kHz, beside f0, and the loop through node r becomes third order. The transistor biquad shows the same: the resp bench at typical with Q code 0 (`signoff sim signoff/biquad.toml resp --corner typical --at qcode=0`) gave a band-pass peak of Q 3.88 at 46.1 kHz and hp and notch peaks of 12.7 dB, where the model gave Q 3.95 at 43.5 kHz.

## 2. What was done

Nothing in the circuit changes. The specification's range of Q is 0.707 to 2 (Q codes 16 to 47), where the pole of node r stays more than ten times above f0 (4 g_q over about 2 pF against g_f over 10 pF). The model bench reads Q at every code, but takes its worst Q error (row model_q_error) from Q code 16 up. The f0 and Q records leave a code empty where its response gives no such figure, and they drop the Q of a code whose LP f0 lies more than 25 % from the f0 at Q code 16: at Q code 3 the LP phase crosses -90 deg at 45.7 kHz and the band-pass peak there gave a Q of 13, which is no Q of the filter (make model-records at commit 80b1792). At f0 code 19 and typical the model's f0 is 10 % above its nominal value at Q code 8 and 41 % above it at Q code 5, and the LP phase crosses -90 deg at 44.3 kHz at Q code 3 (make model-records at commit 8d33760). The datasheet states the usable range of the Q code.
