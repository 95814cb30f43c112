# DDCC drain sinks: noise current reaches the input magnified

## 1. Cause

The pair drives its wells through a 1:3 capacitive divider, and the bulk transconductance is about a quarter of the gate transconductance, so the loop's input transconductance is near 0.9 uS for 1 uA in each pair device. Any noise current at d1 or d2 is divided by that figure. With sinks of two W = 2 um, L = 4 um nfet_01v8 fingers, the input-referred noise of one cell was 513 uVrms from 10 Hz to 20 kHz at typical, and the four sink fingers made 500 uVrms of it, mostly flicker.

## 2. Fix

Each sink finger became a stack of two W = 2 um, L = 20 um devices (the longest model bin), which lowers both the flicker and the thermal noise current. The reference diode uses the same finger. The overdrive of about 0.27 V still leaves d1 and d2 in saturation, because M3 and M6 are low-Vt devices with V_GS of 0.41 V (fast_hot) to 0.55 V (slow_cold). The input-referred noise fell to 140 uVrms at typical. Table 1 gives the share of each group after the fix.

| Group | Noise at x, 10 Hz to 20 kHz (typical) |
|---|---|
| pair, eight fingers | 97 uVrms |
| sinks, eight devices | 103 uVrms |
| total, input-referred | 140 uVrms |

## 3. Run

ddcc_block at typical, with the spectral noise plot written and integrated per device.
