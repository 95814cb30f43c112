# tune_bank: output current moved with the pin voltage

## 1. Cause

In the first cut each leg switch had its gate at vdd, so an enabled leg's cascode drain followed the output pin. The low-Vt cascode of each unit lets its source move by about 8 mV for each volt on its drain, and the unit NMOS, held at only 0.12 V (4.6 U_T), changes its current by about 0.03 % per mV there. Table 1 gives the worst ratio errors that bank_codes printed for that cut, with the pins at 0.6 V and at vdd - 0.4 V.

| Corner | f_ratio_err_pct | q_ratio_err_pct |
|---|---|---|
| typical | 0.66 | 0.086 |
| slow_cold | 0.34 | 0.10 |
| fast_hot | 1.36 | 0.39 |

## 2. Fix

A top diode (standard-Vt, 0.42/8) was placed over the reference diode, which lifts the iref pin to a rail (vcas) about one switch gate voltage above the mirror line. The second inverter of every leg buffer runs from that rail, so an enabled switch is itself a cascode and holds its leg's drain near 0.5 V whatever the pin voltage, a few tenths of a volt from the diode drain. The always-on units, iset1 and iset2 go through the same switch cell with its input tied high. The unit cascode was then widened from 4/1.5 to 8/1, which raises the unit drain to 0.13 V. The iref pin now sits at 1.18 V (typical), 1.35 V (slow_cold) and 1.02 V (fast_hot).

Table 2 gives the same figures after the fix.

| Corner | f_ratio_err_pct | q_ratio_err_pct |
|---|---|---|
| typical | 0.19 | 0.038 |
| slow_cold | 0.13 | 0.030 |
| fast_hot | 0.58 | 0.29 |

The remaining error at fast_hot sits at f = 0, where the Q diode line falls to 0.19 V while the enabled legs stay near 0.5 V.

## 3. Run

bank_codes through signoff sim at each corner, before and after the change, and an operating-point probe of the unit drain voltages at f = 19 and f = 0 with --schematic.
