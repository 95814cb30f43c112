# Biquad: vin reaches lp and r through the summer wells

## 1. Cause

A DDCC well is a capacitive divider of its three inputs, and the x loop makes the two wells equal. With hp = vin + r - lp, both wells of U1 followed (vin + r) / 3, and U2's followed (vin + r) / 3 too. Every high-impedance node on those wells took that signal through its 1 pF CB:

- lp sat on well B of U1 against the 10 pF of C2. Above the band the ideal lp falls away and what is left is about (vin + r) / 3 x 1 / 11, which held the LP attenuation at 200 kHz to 29.6 dB.
- r sat on well A of both summers, with only TA3's 4 g_q to hold it. Two CB of feedthrough against their own load gives r = 0.5 vin above about 150 kHz, so hp = vin + r and notch = vin + r rose to 1.5 vin, the 3.3 dB to 3.7 dB peak near 270 kHz.

An input placed on the x side of a DDCC sees a well that the loop holds at the other well's level. The other side is a plain divider of its own inputs. So a node is clean when the wells of every DDCC it sits on carry only small signals above the band.

## 2. Fix

The summers were rewired so that the wells of U1 and U2 follow lp / 3 alone:

| Cell | yp1 | yp2 | yn1 | yn2 | x |
|---|---|---|---|---|---|
| U1 | lp | vcm | vin | r | -hp = lp - vin - r |
| U2 | lp | vcm | -hp | vcm | notch = lp + hp |

TA1 reads -hp with its inputs swapped, so node a still integrates hp. The hp pin is inverted (gain -1 above the band), and lp, bp and notch keep their sign. r now sits only on U1, on its held side, and U2 carries neither vin nor r.

lp now loads two passive wells (two thirds of a CB each, 1.33 pF) where it loaded one well on the held side (1 pF) before and one passive well (0.67 pF) in attempt 1. That moved f0 from 10.06 kHz in attempt 1 to 9.50 kHz at typical. The tune bank's reference diode went from 19 to 18 units (I_LSB = iref / 18), which puts f0 back at 10.01 kHz and raises every bias of the bank by 5.6 %.

Three arrangements were run at typical (resp, then qstep, noise and power where shown):

| Attempt | hp_notch_peak | lp_stopband | centre | Other |
|---|---|---|---|---|
| before: hp = vin + r - lp, notch = vin + r | 3.58 dB | 29.6 dB | 9.95 kHz | f0_shift_with_q 3.22 % |
| 1: U1 as above, U2 gives -notch = -vin - r | 1.49 dB (1.56 fast_hot) | 52.5 dB | 10.06 kHz | f0_shift_with_q 3.30 %, noise_lp 273 uVrms fast_hot |
| 2: U1 and U2 as in the table, 19 units | 1.05 dB | 52.7 dB | 9.50 kHz | noise_lp 269 uVrms fast_hot at 9.5 kHz |
| 3: as 2 with 18 units | 1.05 dB (1.13 fast_hot) | 51.7 dB | 10.01 kHz | f0_shift_with_q 1.18 %, power 55.3 uW, noise_lp 269 uVrms fast_hot |

A fourth run of attempt 3 with nine instead of ten bias units on each DDCC (1.0 uA, power 51.5 uW) raised the notch peak at fast_hot to 1.43 dB, so the ten units stay.

The new summers took 13 deg of phase margin from U1's x loop, and CC2 of every DDCC was raised from 0.153 pF to 0.21 pF to restore it (design review, section 6). With it resp gives a peak of 1.07 dB at typical and 1.14 dB at fast_hot, and an LP attenuation of 51.9 dB at both.

lp_stopband is met. hp_notch_peak is still over its 1 dB. A scratch copy of attempt 3 at typical with an ideal negative capacitor on r shows where the rest comes from: -0.5 pF brings the hp peak from 1.00 dB to 0.78 dB at 43 kHz, and -1.0 pF to 0.58 dB. So r's own load (U1's CB, TA3's input pair and the on drains, with the on lag of TA2) accounts for about 0.45 dB, and the remaining 0.6 dB is the phase lag of U1 itself, 0.057 of vin in quadrature at 43 kHz. Either needs a faster block (the TA on path, or the DDCC's x loop) and none was tried, so hp_notch_peak stays pending.

## 3. Withdrawn

The rewired summers and the 18-unit reference were taken out again, with CC2 back at 0.153 pF, because the full sign-off run of them (clean clone of commit af5d9f1) lost operating points that the old circuit had: 3 of the 30 Q-mismatch samples of q_mismatch (samples 2, 7 and 13) fell back to a transient point, against none before. A copy with the old summers and the old bank solved all 30 with the same solver settings, and the new summers with the old bank lost 3 (samples 2, 7 and 17). At DC the filter loop closes through U1, whose wells hang on the pair junctions and gmin when cold or at 27 C (design note on the low-code operating point), and the new summers change what those wells see; which part of the change costs the points was not traced. The same run also showed a kick ratio of 0.144 at fast_hot (notch rings with U1 at about 900 kHz; CC2 of 12 um square brought it to 0.064 in a hand run) and ddcc_x_offset at 30.7 mV with the fixture at the bank's 1.12 uA. hp_notch_peak and lp_stopband are pending again with the old figures. The arrangement stands as the fix for both once U1's wells have a defined DC level.

## 4. Run

signoff sim of resp at typical and fast_hot for each attempt, qstep and power at typical and noise at fast_hot where the table shows them, on the extracted DDCC and TA. The split of the remaining peak comes from the saved resp deck of attempt 3 at typical, run by hand with v(xdut.r), v(xdut.a) and the U1 wells written and a capacitor of -0.5 pF or -1.0 pF from xdut.r to ground.
