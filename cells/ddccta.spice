* ----------------------------------------------------------------------------
* ddccta.spice  DDCC followed by its transconductor
* ----------------------------------------------------------------------------
.subckt ddccta yp1 yp2 yn1 yn2 x tp tn op on ib iset vbg vcm settle vdd vss
xddcc yp1 yp2 yn1 yn2 x x d1 d1 wella wellb ib vbg vcm settle vdd vss ddcc
xta   tp tn op on iset vdd vss ta

* n-well diodes, which Magic's extraction does not give
* Each pair well is drawn as two equal islands (the pair fingers, half of the
* pseudo-resistors and half of the settle switches), 484.4 um2 and 151.6 um of
* edge in all. The TA's PMOS sit in six n-wells at vdd, 5772.5 um2 and
* 1089.0 um of edge together. The kit sets scale=1e-6, so area is in um2 and
* pj in um. The trailing off keeps signoff from turning the line into a
* subcircuit call; it only seeds the first DC guess.
dwa   vss wella sky130_fd_pr__model__parasitic__diode_ps2nw area=484.4  pj=151.6  off
dwb   vss wellb sky130_fd_pr__model__parasitic__diode_ps2nw area=484.4  pj=151.6  off
dwta  vss vdd   sky130_fd_pr__model__parasitic__diode_ps2nw area=5772.5 pj=1089.0 off
.ends ddccta
