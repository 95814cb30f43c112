# TA: the low-Vt input stage dominated sigma of g

## 1. Cause

The low-Vt PMOS carries a threshold mismatch of 10.9 mV um, nearly twice the standard device. With the pair and degeneration at L = 0.5 um (0.22 pF on tp), 30 fixed-seed samples gave sigma of g of 3.3 %. Table 1 gives the share of each group, found by leaving only that group's mismatch on.

| Group | sigma of g |
|---|---|
| parallel degeneration | 2.2 % |
| pair, lower devices | 1.8 % |
| op NMOS mirror (61.6 um2, weak inversion) | 1.6 % |
| series degeneration | 1.4 % |
| bias units and tails | 0.8 % |
| pair, upper devices | 0.1 % |

## 2. Fix

The pair and degeneration moved to L = 0.7 um at the same W/L, and the NMOS unit to 16/4 (moderate inversion, same 64 um2). The capacitance at tp rose to 0.31 pF. Table 2 gives the figures of 30 samples at typical after the fix.

| Figure | Mean | Sigma |
|---|---|---|
| g_us | 0.671 | 0.0124 (1.85 %) |
| k_on | 3.97 | 0.059 (1.5 %) |
| ioff_op_na | -0.13 | 2.2 |
| ioff_on_na | -0.90 | 6.8 |
| thd_pct | 0.66 | 0.46 (largest 1.83) |

With Q = g3on sqrt(g2 / g1) / g2on, sigma of Q is near sqrt(1.5 sigma_g^2 + 2 sigma_K^2), about 3.1 %. Halving the input-stage share again needs about four times its area, which puts more than 1 pF on tp, and TA3 reads node r there. This trade is left open.

## 3. Run

ta_block through signoff sim at typical with --samples 30, and scratch decks of the cell with the mismatch of all groups but one suppressed through the kit's mult parameter.
