* ----------------------------------------------------------------------------
* ddcc_wells.spice  n-well diodes of one DDCCTA
* ----------------------------------------------------------------------------
.subckt ddcc_wells yp1 yp2 yn1 yn2 x wella wellb vcm vdd vss
* Magic's extraction gives no n-well diode, so they sit here, one level
* above the drawn cells.
* The pair wells are 23 x 7 um (four fingers in a row, the pseudo-resistor
* strips and the n-tap), and the TA's one well at vdd holds every PMOS in
* about 6500 um2 with 330 um of edge. The kit sets scale=1e-6, so area is in
* um2 and pj in um. The trailing off keeps signoff from turning the line into
* a subcircuit call; it only seeds the first DC guess.
dwa   vss wella sky130_fd_pr__model__parasitic__diode_ps2nw area=160  pj=60  off
dwb   vss wellb sky130_fd_pr__model__parasitic__diode_ps2nw area=160  pj=60  off
* one small well a pseudo-resistor chain, tied to its input, about 4 x 6 um
dwyp1 vss yp1   sky130_fd_pr__model__parasitic__diode_ps2nw area=24   pj=20  off
dwyp2 vss yp2   sky130_fd_pr__model__parasitic__diode_ps2nw area=24   pj=20  off
dwvcm vss vcm   sky130_fd_pr__model__parasitic__diode_ps2nw area=24   pj=20  off
dwyn1 vss yn1   sky130_fd_pr__model__parasitic__diode_ps2nw area=24   pj=20  off
dwyn2 vss yn2   sky130_fd_pr__model__parasitic__diode_ps2nw area=24   pj=20  off
dwx   vss x     sky130_fd_pr__model__parasitic__diode_ps2nw area=24   pj=20  off
dwta  vss vdd   sky130_fd_pr__model__parasitic__diode_ps2nw area=6500 pj=330 off
.ends ddcc_wells
