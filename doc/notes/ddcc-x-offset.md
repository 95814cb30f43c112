# DDCC x offset under mismatch: open

## 1. Cause

The DC level of x is set only through the pseudo-resistors. The wells sit below the mean of their inputs (27 mV at typical, pulled by gmin 1e-15 S on every junction, and 36 mV at fast_hot, pulled by the n-well diode leakage of 1.6 pA). At that bias each pseudo-resistor conducts more in its diode direction, so its conductance depends steeply on its own offset. A pair or sink offset moves x, the x branch then weighs less than a third in well B, and x has to move further. Table 1 gives x minus vcm over ten fixed-seed mismatch samples with every input at vcm.

| Corner | Pseudo-resistors | x offset, range | x offset, sigma |
|---|---|---|---|
| typical | cell (W/L = 0.42/1) | -178 mV to 47 mV | 71 mV |
| fast_hot | cell (W/L = 0.42/1) | -216 mV to 47 mV | 85 mV |
| typical | linear 1e11 Ohm in their place | -36 mV to 38 mV | 22 mV |
| typical | W/L = 0.42/4 | -243 mV to 42 mV | 99 mV |
| typical | W/L = 2/4 | -320 mV to 164 mV | 183 mV |

The linear case is the transistor offset alone (pair and sinks). Wider or longer pseudo-resistors make the spread worse, because their channel conducts more against the junction.

## 2. Fix

None yet. The 30 mV budget between the wells is missed at both corners. A fix has to make the DC path of the wells more linear near their operating offset, or reduce the pull (well leakage at 85 C and the simulator's gmin at 27 C).

## 3. Run

An operating-point deck with one cell, all inputs at vcm and ten fixed-seed mismatch samples, through signoff sim at typical and fast_hot, with the pseudo-resistor variants of table 1.

## 4. After the repair of the input network

With CB of 1.0 pF, the conducting pull-up bias and the settle switches, the xoffset bench (one DDCCTA, every input at mid-supply, ten fixed-seed samples) gives a sigma of 77.1 mV at typical (-187 mV to 43 mV) and 89.9 mV at fast_hot (-229 mV to 46 mV). The amendment of the input network (section 1) shows why: at 85 C the junctions of each well are part of its DC path and leave x a DC weight of about 0.15 in well B, and at 27 C and below gmin plays that part in simulation. With the attempts of table 1 this makes four recorded attempts, none within 30 mV, so the row stays listed as out of reach with its best figure (77.1 mV at typical).

## 5. With the drawn cells

The whole signoff run of the biquad configuration with the KLU solver, on the DDCC and TA extracted from their layout (the run before the clean-clone run of the commit that adopted KLU), gave a sigma of 24.7 mV at typical and 20.8 mV at fast_hot, within the 30 mV of ddcc_x_offset; the clean-clone run of b2124e1 (Sparse) had given 28.3 mV and 20.8 mV. The row is met and no longer pending. What moved the figure since section 4 was not isolated: the cell changed between those runs in the pull-up bias, the settle switches and the drawn devices.
