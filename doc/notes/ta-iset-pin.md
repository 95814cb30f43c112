# TA: iset pin outside the tune_bank pin range

## 1. Cause

The bias units were first 8/4 under 16/1 standard-Vt PMOS. At slow_cold the iset pin sat at 0.54 V for Iset = 100 nA, below the 0.6 V at which bank_codes then checked the tune_bank outputs. The unit became 24/1.5 under 64/0.5 (W/L 16), which holds 0.65 V at 100 nA there.

The TA bias current spans more than three decades over the codes, from 0.22 nA into TA3 at f = 0, q = 0 to 900 nA at f = 63, q = 63. With the W/L 16 unit the pin still fell to 0.55 V at the top code at slow_cold, and to 0.59 V in TA1 and TA2 (337 nA at f = 63). At the other end, the pin of TA3 at f = 0, q = 0 rose to vdd - 0.39 V at fast_hot (vdd - 0.32 V on the schematic), just above the vdd - 0.4 V top end of the checked range. Table 1 gives the pin voltage of one TA fed from an ideal current source. These currents are those of I_LSB = iref / 19.

| Iset | typical | slow_cold | fast_hot |
|---|---|---|---|
| 0.22 nA | 1.25 V | 0.87 V | 1.63 V (1.56 V extracted) |
| 5.26 nA | 1.14 V | 0.77 V | 1.43 V |
| 100 nA | 1.02 V | 0.65 V | 1.30 V |
| 337 nA | 0.96 V | 0.59 V | 1.24 V |
| 900 nA | 0.90 V | 0.55 V | 1.18 V |

The schematic reads higher than the extracted cell at 0.22 nA and 85 C. Its larger drain areas on the iset net supply more of the pin current as junction leakage, so the diode devices carry less.

## 2. Fix

The TA is not changed. A wider bias unit lifts the pin by about n U_T ln(k) at every code and corner, so any lift that clears 0.6 V at slow_cold moves the lowest codes further over the top end at fast_hot. A unit of W/L 32 at L = 1 um reached 0.69 V at 100 nA, but it cut the output resistance at op to 1.1 GOhm at slow_cold.

The pin range of the bank was widened instead. An enabled leg keeps its unit drains at about 0.13 V through the low-Vt unit cascode, and its switch only needs to stay out of deep triode, so the outputs hold their current well below 0.6 V. Table 2 gives the error of iset1 against 64 I_LSB and of iset3 against iset1 64 / 24 at f = 63, q = 63, with every output held at one voltage.

| Pin | slow_cold iset1 | slow_cold iset3 | fast_hot iset1 | fast_hot iset3 |
|---|---|---|---|---|
| 0.30 V | -0.117 % | 0.001 % | -0.060 % | -0.007 % |
| 0.45 V | -0.072 % | 0.002 % | -0.001 % | 0.004 % |
| 0.60 V | -0.051 % | 0.004 % | 0.002 % | 0.005 % |
| vdd - 0.4 V | -0.047 % | 0.005 % | 0.005 % | 0.005 % |
| vdd - 0.2 V | -0.047 % | 0.005 % | 0.007 % | 0.005 % |

bank_codes now holds every output at 0.45 V and at vdd - 0.25 V, about 0.1 V beyond the TA pins at each end. The bank_load bench feeds iset1, iset2 and iset3 into three TAs, so each pin sits at its own TA's voltage, and solves the operating point at f = 0, 19 and 63 with q = 0, 16, 47 and 63. Four project rows hold its figures: bank_load_f_ratio and bank_load_q_ratio (at most 1 %), iset_pin_low (at least 0.45 V) and iset_pin_high (vdd less the highest pin, at least 0.25 V). Table 3 gives the bank_load figures.

| Corner | Lowest pin | Highest pin | load_f_err_pct | load_q_err_pct |
|---|---|---|---|---|
| typical | 0.904 V | 1.248 V | 0.19 | 0.13 |
| slow_cold | 0.549 V | 0.867 V | 0.13 | 0.041 |
| fast_hot | 1.182 V | 1.555 V | 0.55 | 4.80 |

The q error at fast_hot is not a pin effect. At f = 0, q = 0 TA3 receives 0.231 nA against 0.220 nA, because the six off Q-leg switches leak 10 pA at 85 C with their drains at 1.56 V. With those six switches taken out of a copy of the bank, the same point reads 0.28 %. bank_q_ratio sweeps Q at f = 19 alone, where one Q unit carries 4.4 nA and the same leakage is 0.27 %. The row bank_load_q_ratio is open for this reason. Steering the off legs to vdd brought the point to 0.54 % but was withdrawn (note on leg switch leakage, section 4).

Table 4 gives the bank_codes figures with the widened range, beside those of the last sign-off run with the old one (0.6 V and vdd - 0.4 V).

| Corner | f_ratio_err_pct, old | f_ratio_err_pct | q_ratio_err_pct, old | q_ratio_err_pct |
|---|---|---|---|---|
| typical | 0.193 | 0.193 | 0.038 | 0.038 |
| slow_cold | 0.132 | 0.132 | 0.030 | 0.030 |
| fast_hot | 0.553 | 0.554 | 0.276 | 0.280 |

The TA itself is as before. ta_block at slow_cold gives rout_gohm 1.86, rout_on_gohm 0.92, thd_pct 0.75 and v_iset 0.652 V at 100 nA. tune at slow_cold gives f0 from 0.562 kHz to 29.4 kHz, and resp at slow_cold gives f0 10.05 kHz and Q 0.698.

## 3. Run

A scratch deck of one TA (schematic, iset from 0.22 nA to 900 nA) at each corner, and of the extracted TA at fast_hot. A scratch deck of tune_bank at f = 63, q = 63 with the outputs stepped from 0.3 V to vdd - 0.2 V, at slow_cold and fast_hot. A copy of the bank at fast_hot, f = 0, q = 0, with and without its six off Q switches. Through signoff sim: ta_block at slow_cold with iset at 900 nA before the change (v_iset 0.548 V, the run then stops at a bandwidth measure beyond its sweep), bank_load and bank_codes at each corner, and ta_block, tune and resp at slow_cold. bank_load is not run at the crossings, and power, thd and the other biquad benches are not run again because no circuit changed.
