* ----------------------------------------------------------------------------
* ddccta.spice  DDCC followed by its transconductor
* ----------------------------------------------------------------------------
.subckt ddccta yp1 yp2 yn1 yn2 x tp tn op on ib iset vbg vcm settle vdd vss
xddcc yp1 yp2 yn1 yn2 x x d1 d1 wella wellb ib vbg vcm settle vdd vss ddcc
xta   tp tn op on iset vdd vss ta
xwells wella wellb vdd vss ddcc_wells
.ends ddccta
