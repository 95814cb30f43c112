* ----------------------------------------------------------------------------
* fixture.sp  biquad fixture with its starting point
* ----------------------------------------------------------------------------
* Included by every biquad bench after it sets fcode and qcode and after its
* own vsig source (vsig against vsrc_dc).

.include fixture_circuit.sp

* ------------------------------------------------------------ starting point
* Plain Newton fails from a zero guess because the wells and the pull-up gates
* hang on pseudo-resistors, and the fallback transient point is wrong. These
* guesses lie near the typical solution.
.nodeset v(lp)={vdd/2} v(bp)={vdd/2} v(hp)={vdd/2} v(notch)={vdd/2}
+ v(xdut.a)={vdd/2} v(xdut.r)={vdd/2}
.nodeset v(xdut.xu1.wella)={vdd/2} v(xdut.xu1.wellb)={vdd/2}
+ v(xdut.xu2.wella)={vdd/2} v(xdut.xu2.wellb)={vdd/2}
+ v(xdut.xu3.wella)={vdd/2} v(xdut.xu3.wellb)={vdd/2}
.nodeset v(xdut.xu1.xddcc.s)={vdd/2} v(xdut.xu1.d1)=0.48 v(xdut.xu1.xddcc.d2)=0.48 v(xdut.xu1.xddcc.gp)={vdd-0.57}
+ v(xdut.xu2.xddcc.s)={vdd/2} v(xdut.xu2.d1)=0.48 v(xdut.xu2.xddcc.d2)=0.48 v(xdut.xu2.xddcc.gp)={vdd-0.57}
+ v(xdut.xu3.xddcc.s)={vdd/2} v(xdut.xu3.d1)=0.48 v(xdut.xu3.xddcc.d2)=0.48 v(xdut.xu3.xddcc.gp)={vdd-0.57}
.nodeset v(xdut.xu1.xddcc.gr)={vdd-1.1} v(xdut.xu2.xddcc.gr)={vdd-1.1} v(xdut.xu3.xddcc.gr)={vdd-1.1}
+ v(xdut.xu1.xddcc.settleb)={vdd} v(xdut.xu2.xddcc.settleb)={vdd} v(xdut.xu3.xddcc.settleb)={vdd}
* Without the vcm buffer guesses, every other solve of the loop bench fell
* back to a transient point at slow_cold.
.nodeset v(xdut.xbias.xbulk.mid)={vdd/2} v(xdut.xbias.xbulk.t1)={vdd/2-0.5}
+ v(xdut.xbias.xbulk.o1)={vdd-0.5} v(xdut.xbias.xbulk.oa)={vdd-0.52}
* Bias guesses near the typical solution. Without them two of the 30
* mismatch samples at typical fell back to a transient point, and a solve
* with abstol of 1e-15 A found a second point with the bank and the vcm
* buffer off.
.nodeset v(iref)={vdd-0.76} v(xdut.xbank.vg)=0.42 v(xdut.xbank.qg)=0.41 v(xdut.xbank.nb)=0.53
+ v(xdut.xbank.fsum)={vdd-0.94} v(xdut.xbank.pm)={vdd-0.54} v(xdut.xbank.pmo)={vdd-0.54}
+ v(xdut.xbank.pb)={vdd-0.98} v(xdut.ibias)={vdd-0.63}
+ v(xdut.iset1)={vdd-0.78} v(xdut.iset2)={vdd-0.78} v(xdut.iset3)={vdd-0.77}
+ v(xdut.ib1)={vdd-0.58} v(xdut.ib2)={vdd-0.58} v(xdut.ib3)={vdd-0.58}
.nodeset v(xdut.xbias.xbulk.nb)=0.46 v(xdut.xbias.xbulk.t2)=0.41 v(xdut.xbias.xbulk.dr)=0.45
+ v(xdut.xbias.xbulk.o2)={vdd-0.44} v(xdut.xbias.xbulk.oc)={vdd-0.44} v(xdut.xbias.xbulk.sr)={vdd/2}
+ v(xdut.vbg)=0.36
