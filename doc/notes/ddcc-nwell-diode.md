# DDCC n-well diodes: the instance line as first written did nothing

## 1. Cause

The n-well to substrate diode was first written inside the cell as `D... vss well sky130_fd_pr__model__parasitic__diode_ps2nw area=AREA_M2 pj=PERIMETER_M`. Two things went wrong. signoff prefixes X to every cell element whose last positional word is a kit device name, so the line became a call of a subcircuit that does not exist and every run stopped with "unknown subckt". And the kit sets scale=1e-6, which scales a diode's area by 1e-12 and its perimeter by 1e-6, so an area given in m2 gives a diode 1e-12 times too small. Table 1 gives the capacitance and leakage of a 1200 um2, 140 um diode at 0.8 V reverse bias, fast_hot.

| Instance form | Capacitance | Leakage |
|---|---|---|
| area=1.2e-9 pj=140e-6 (m2, m) | 6e-20 F | none above gmin |
| area=1200 pj=140 (um2, um) | 140 fF | 8.2 pA |

## 2. Fix

The cell gives the area in um2 and the perimeter in um, and ends the line with the keyword off. The last positional word is then not a device name, so signoff leaves the line alone, and off only sets the first DC guess of a diode that is reverse-biased anyway. A positional area (`... diode_ps2nw 160 pj=60`) does not work inside a subcircuit, because ngspice then reads the model name as a third node.

## 3. Run

A diode deck through signoff sim at fast_hot with the three forms, and ddcc_gain at typical with the diode line in the cell.
