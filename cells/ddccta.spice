* ----------------------------------------------------------------------------
* ddccta.spice  DDCC followed by its transconductor
* ----------------------------------------------------------------------------
.subckt ddccta yp1 yp2 yn1 yn2 x tp tn op on ib iset vbg vcm vdd vss
xddcc yp1 yp2 yn1 yn2 x x d1 d1 ib vbg vcm vdd vss ddcc
xta   tp tn op on iset vdd vss ta
.ends ddccta
