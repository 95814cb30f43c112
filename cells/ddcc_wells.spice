* ----------------------------------------------------------------------------
* ddcc_wells.spice  n-well diodes of one DDCCTA
* ----------------------------------------------------------------------------
.subckt ddcc_wells wella wellb vdd vss
* Magic's extraction gives no n-well diode, so they sit here, one level above
* the drawn cells. Each pair well is drawn as two equal islands (the pair
* fingers, half of the pseudo-resistors and half of the settle switches),
* 484.4 um2 and 151.6 um of edge in all. The TA's PMOS sit in six n-wells at
* vdd, 5644.0 um2 and 818.8 um of edge together. The kit sets scale=1e-6, so
* area is in um2 and pj in um. The trailing off keeps signoff from turning
* the line into a subcircuit call; it only seeds the first DC guess.
dwa   vss wella sky130_fd_pr__model__parasitic__diode_ps2nw area=484.4  pj=151.6  off
dwb   vss wellb sky130_fd_pr__model__parasitic__diode_ps2nw area=484.4  pj=151.6  off
dwta  vss vdd   sky130_fd_pr__model__parasitic__diode_ps2nw area=5644.0 pj=818.8  off
.ends ddcc_wells
