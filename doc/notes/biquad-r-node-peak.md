# Biquad: hp and notch rise by 3 dB near 270 kHz with vcm held ideal

## 1. Cause

After the vcm buffer was mended, a scratch copy of the resp bench was run with vcm also tied to ground by 1 uF, to see what is left once vcm is ideal. hp and notch still peak at 3.0 dB and 3.1 dB near 270 kHz, and lp reads -38.2 dB at 200 kHz and -35.7 dB at 300 kHz.

Node r rises to -5 dB of the input near 270 kHz, about 20 dB above the ideal -(g_f / g_q) bp there, and hp and notch both take r as an input. r is held only by the 4 g_q of TA3 wired onto itself (about 1.8 uS at q = 16) against the input capacitors of U1 and U2 and the TA gates, so its own pole lies near 200 kHz, and the phase of the TA on path there turns it into a resonance. This is a likely explanation, not a measured one.

The lp floor has a second cause that no bias change can remove. lp reaches well B of U1 through a 0.5 pF input capacitor, and well B moves with about a third of vin + r above the band. Against the 10 pF of C2 that sets a floor near 0.5 / 10.5 / 3 of vin + r, or -36 dB, above the -52 dB of an ideal low-pass at 200 kHz.

## 2. Fix

Summers rewired so that no well that r or lp sits on follows vin met lp_stopband (51.7 dB) and brought the peak to 1.05 dB, but they lost Q-mismatch operating points and were withdrawn (see the note on the summer wells). The rows hp_notch_peak and lp_stopband stay pending.

## 3. Run

The scratch resp deck at typical with 1 uF from vcm to ground and v(vin), v(r) and v(vcm) written, swept to 10 MHz.
