# Drawn DDCC and TA

## 1. Design

The DDCC and the TA are drawn as two flat cells by layout/ddccta.py, on the layout frame, and written to build/layout/ddcc.gds and build/layout/ta.gds (`make layout`). Every device is a chain of gates across one diffusion, with a contacted poly bar above the gates. The chains are placed in rows. A row of PMOS sits in its own n-well with an n-tap ring inside the well edge and a p-tap guard ring outside it, and a row of NMOS sits inside a p-tap ring, so every well and the substrate are tied inside the cell.

Each source, drain and gate rises straight up on met2 into the channel above its row, where every net of the row has one met3 track. A net that reaches more than one row is joined on a met4 trunk right of the rows. A MIM top plate rises on met4. Every port is labelled on its lowest met3 track.

Wide devices are drawn as equal fingers whose widths add up to the schematic's W. In the TA they are as wide as 20 um: the extraction keeps one device a finger, and the first drawing with 8 um to 10 um fingers gave 395 devices for the TA against 214 now, which made every biquad bench about five times slower than the schematic. Fingers of 32 um to 39 um broke LU.3 (P-diffusion within 15 um of an n-tap). Netgen merges parallel devices, so the match is unchanged, but the drawn junction areas are those of shared diffusions and differ from the schematic's ad and as. The extracted netlist carries the drawn values.

## 2. Input pair and CB array

Each pair well is drawn as two equal islands, crossed as A B over B A. An island holds two 5/5 fingers of its pair device, one antiparallel pseudo-resistor pair with its shared input diffusion, one device of the third input's pseudo-resistor pair, and two settle switches. The third settle switch of a well sits in one island, and a dummy PMOS with every terminal on the well takes its place in the other, so all four islands hold the same shapes. Netgen drops the dummy.

The six CB capacitors and three dummies form a 3 x 3 grid with a common centroid. Each dummy has both plates on vss.

The grid is given below, top row first.

| Column 1 | Column 2 | Column 3 |
|---|---|---|
| dummy | CB3 (wellb, xs) | CA1 (wella, yp1) |
| CA2 (wella, yp2) | dummy | CB2 (wellb, yn2) |
| CB1 (wellb, yn1) | CA3 (wella, vcm) | dummy |

## 3. Sizes and wells

The drawn sizes and n-wells are listed below. The n-well diodes of cells/ddcc_wells.spice carry these figures.

| Cell | Size (um) | Area (um2) | N-wells |
|---|---|---|---|
| ddcc | 112.84 x 260.68 | 29414 | wella and wellb 484.4 um2 and 151.6 um of edge each (two islands of 242.2 um2 and 75.8 um), two wells at vdd |
| ta | 87.91 x 248.55 | 21849 | six wells at vdd, 5644.0 um2 and 818.8 um of edge together |

## 4. Results

`signoff run signoff/ddccta.toml --only drc,lvs` passes on the drawing with 20 um fingers (ddcc and ta clean in Magic's full rules and the kit's KLayout deck, both matched by netgen). The figures of the locked row ddcc_gain_drawn are in the datasheet, from the clean-clone sign-off run that it names.

## 5. Planted fault

tests/faults/swapped_pair_fingers.patch gives the two islands of the upper pair row each other's drain, so two fingers of M1 sit in well A and two of M2 in well B. DRC passes and LVS refuses the DDCC.

## 6. Picture

doc/ddccta_layout.png shows both cells with the front-end layers and the first two metals, made by layout/plot.py after `make layout`.
