* ddcc.spice
* ----------------------------------------------------------------
* multiple-input bulk-driven DDCC with class-AB output
* ----------------------------------------------------------------

.subckt ddcc yp1 yp2 yn1 yn2 x xs d1 d1s wella wellb ib vbg vcm settle vdd vss
* xs is the far end of the x branch of well B and d1s the gate of the FVF
* shunt. The level above ties xs to x and d1s to d1, and a loop bench opens
* the x loop and the FVF loop there. The pair wells are brought out because
* their diodes to the substrate sit one level up, where extraction keeps them.

* ---------------------------------------------------------------- bias
* PMOS unit W/L = 2/2 at 0.5 uA sits in moderate inversion, so ib stays
* 0.25 V to 0.8 V below vdd and every mirror leg saturates with 0.2 V

* ib diode, two units for 1.0 uA; its gate also biases the pull-up
XMPD1 ib   ib  vdd  vdd   sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58
XMPD2 ib   ib  vdd  vdd   sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58

* NMOS reference, one unit (0.5 uA) into one sink finger
XMPN  nb   ib  vdd  vdd   sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58
XMND1 nb   nb  nd   vss   sky130_fd_pr__nfet_01v8     w=2    l=20   ad=0.58   as=0.58   pd=4.58  ps=4.58
XMND2 nd   nb  vss  vss   sky130_fd_pr__nfet_01v8     w=2    l=20   ad=0.58   as=0.58   pd=4.58  ps=4.58

* tail into S, six units (3.0 uA): 2.0 uA for the pair, 1.0 uA for M3
XMT1  s    ib  vdd  vdd   sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58
XMT2  s    ib  vdd  vdd   sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58
XMT3  s    ib  vdd  vdd   sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58
XMT4  s    ib  vdd  vdd   sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58
XMT5  s    ib  vdd  vdd   sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58
XMT6  s    ib  vdd  vdd   sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58

* ---------------------------------------------------------------- input pair
* Four 5/5 fingers a device (100 um2, fixed by the vbg replica), shared
* diffusions, 1.0 uA, each device in its own n-well. The low-Vt device is
* used because the standard pfet_01v8 needs its gate below vss for 1.0 uA.
XM1A  d1   vbg s    wellb sky130_fd_pr__pfet_01v8_lvt w=5    l=5    ad=0.725  as=1.45   pd=5.29  ps=10.58
XM1B  d1   vbg s    wellb sky130_fd_pr__pfet_01v8_lvt w=5    l=5    ad=0.725  as=1.45   pd=5.29  ps=10.58
XM1C  d1   vbg s    wellb sky130_fd_pr__pfet_01v8_lvt w=5    l=5    ad=0.725  as=1.45   pd=5.29  ps=10.58
XM1D  d1   vbg s    wellb sky130_fd_pr__pfet_01v8_lvt w=5    l=5    ad=0.725  as=1.45   pd=5.29  ps=10.58
XM2A  d2   vbg s    wella sky130_fd_pr__pfet_01v8_lvt w=5    l=5    ad=0.725  as=1.45   pd=5.29  ps=10.58
XM2B  d2   vbg s    wella sky130_fd_pr__pfet_01v8_lvt w=5    l=5    ad=0.725  as=1.45   pd=5.29  ps=10.58
XM2C  d2   vbg s    wella sky130_fd_pr__pfet_01v8_lvt w=5    l=5    ad=0.725  as=1.45   pd=5.29  ps=10.58
XM2D  d2   vbg s    wella sky130_fd_pr__pfet_01v8_lvt w=5    l=5    ad=0.725  as=1.45   pd=5.29  ps=10.58

* Drain sinks, two fingers (1.0 uA) a side. A finger is two stacked
* L = 20 um devices (the longest bin) because the sink noise current
* reaches the input divided by the 0.9 uS bulk transconductance; the
* 0.27 V overdrive still fits under d1 and d2.
XM4A1 d1   nb  n4a  vss   sky130_fd_pr__nfet_01v8     w=2    l=20   ad=0.58   as=0.58   pd=4.58  ps=4.58
XM4A2 n4a  nb  vss  vss   sky130_fd_pr__nfet_01v8     w=2    l=20   ad=0.58   as=0.58   pd=4.58  ps=4.58
XM4B1 d1   nb  n4b  vss   sky130_fd_pr__nfet_01v8     w=2    l=20   ad=0.58   as=0.58   pd=4.58  ps=4.58
XM4B2 n4b  nb  vss  vss   sky130_fd_pr__nfet_01v8     w=2    l=20   ad=0.58   as=0.58   pd=4.58  ps=4.58
XM5A1 d2   nb  n5a  vss   sky130_fd_pr__nfet_01v8     w=2    l=20   ad=0.58   as=0.58   pd=4.58  ps=4.58
XM5A2 n5a  nb  vss  vss   sky130_fd_pr__nfet_01v8     w=2    l=20   ad=0.58   as=0.58   pd=4.58  ps=4.58
XM5B1 d2   nb  n5b  vss   sky130_fd_pr__nfet_01v8     w=2    l=20   ad=0.58   as=0.58   pd=4.58  ps=4.58
XM5B2 n5b  nb  vss  vss   sky130_fd_pr__nfet_01v8     w=2    l=20   ad=0.58   as=0.58   pd=4.58  ps=4.58

* FVF shunt, two low-Vt units of 0.5 uA. The unit matches the pull-down,
* so d1 sits at d2, and its V_GS (0.41 V to 0.55 V) keeps d1 inside the
* window between the sink overdrive and S less the pair's V_DSsat.
XM3A  s    d1s vss  vss   sky130_fd_pr__nfet_01v8_lvt w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58
XM3B  s    d1s vss  vss   sky130_fd_pr__nfet_01v8_lvt w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58

* FVF loop compensation, 0.3 pF on d1. Without it the local loop through
* M1 and M3 has no phase margin near 20 MHz and the cell rings by itself.
XCD1  d1   vss sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25

* ---------------------------------------------------------------- bulk inputs
* 1.0 pF each (22.2 um square with the kit's edge term), top plate on the
* well. The shot noise of the well junctions at 85 C reaches x as
* i / (2 pi f CB), so 0.5 pF missed the LP noise limit at fast_hot. More than
* 1 pF loads node r enough to move f0 by over 4 % between Q 0.707 and 2.
XCA1  wella yp1 sky130_fd_pr__cap_mim_m3_1 w=22.2  l=22.2 
XCA2  wella yp2 sky130_fd_pr__cap_mim_m3_1 w=22.2  l=22.2 
XCA3  wella vcm sky130_fd_pr__cap_mim_m3_1 w=22.2  l=22.2 
XCB1  wellb yn1 sky130_fd_pr__cap_mim_m3_1 w=22.2  l=22.2 
XCB2  wellb yn2 sky130_fd_pr__cap_mim_m3_1 w=22.2  l=22.2 
XCB3  wellb xs  sky130_fd_pr__cap_mim_m3_1 w=22.2  l=22.2 

* Pseudo-resistors, two antiparallel standard-Vt devices (|Vth| near 1 V)
* in the pair well with a shared input-side diffusion. That junction sets
* 245 GOhm at 85 C. L = 1 um keeps the bias-dependent gate capacitance
* between input and well near 1.4 fF.
XRA1P yp1   wella wella wella sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.0588 as=0.1218 pd=0.7  ps=1.42
XRA1Q wella yp1   yp1   wella sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
XRA2P yp2   wella wella wella sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.0588 as=0.1218 pd=0.7  ps=1.42
XRA2Q wella yp2   yp2   wella sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
XRA3P vcm   wella wella wella sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.0588 as=0.1218 pd=0.7  ps=1.42
XRA3Q wella vcm   vcm   wella sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
XRB1P yn1   wellb wellb wellb sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.0588 as=0.1218 pd=0.7  ps=1.42
XRB1Q wellb yn1   yn1   wellb sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
XRB2P yn2   wellb wellb wellb sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.0588 as=0.1218 pd=0.7  ps=1.42
XRB2Q wellb yn2   yn2   wellb sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
XRB3P xs    wellb wellb wellb sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.0588 as=0.1218 pd=0.7  ps=1.42
XRB3Q wellb xs    xs    wellb sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.0588 pd=1.42 ps=0.7

* Settle switches, one low-Vt PMOS across each pseudo-resistor, in the pair
* well with its bulk on the well. While settle is high every well sits at the
* mean of its three inputs through equal switches, with the x loop closed, so
* the wells keep the right charge when it falls. The inputs sit near
* mid-supply, so each switch has 0.8 V of V_SG when on and is 0.7 V past off
* when open. An NMOS half would put an n+ diffusion on the well, which leaks
* 0.3 pA to the substrate at 85 C, a fifth of the well diode.
XSIN  settleb settle vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
XSIP  settleb settle vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.84 l=0.5  ad=0.244 as=0.244 pd=2.26 ps=2.26
XSA1  yp1     settleb wella wella sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSA2  yp2     settleb wella wella sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSA3  vcm     settleb wella wella sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSB1  yn1     settleb wellb wellb sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSB2  yn2     settleb wellb wellb sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSB3  xs      settleb wellb wellb sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------- class-AB output
* pull-down, three FVF-shunt units (1.5 uA at balance)
XM6A  x    d2  vss  vss   sky130_fd_pr__nfet_01v8_lvt w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58
XM6B  x    d2  vss  vss   sky130_fd_pr__nfet_01v8_lvt w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58
XM6C  x    d2  vss  vss   sky130_fd_pr__nfet_01v8_lvt w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58

* pull-up, three bias units (1.5 uA quiescent, mirrored from the ib diode)
XM9A  x    gp  vdd  vdd   sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58
XM9B  x    gp  vdd  vdd   sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58
XM9C  x    gp  vdd  vdd   sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58

* Pull-up gate held at the ib diode through MR, a long low-Vt PMOS that the
* replica diode MRD keeps in weak inversion, so gp has a conducting DC path
* of some tens of MOhm at every corner and CC1 still drives the pull-up above
* a few kHz. MRD takes about 70 nA from ib through the 0.5/80 sink on nb, so
* the ib diode and its copies run 7 % above 0.5 uA a unit. W = 0.42 at
* L = 20 falls in a bin whose slow models ngspice refuses.
XMRD  gr   gr   ib   vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=1    ad=2.32   as=2.32   pd=16.58 ps=16.58
XMRS1 gr   nb   nrs1 vss  sky130_fd_pr__nfet_01v8     w=0.5  l=20   ad=0.145  as=0.145  pd=1.58  ps=1.58
XMRS2 nrs1 nb   nrs2 vss  sky130_fd_pr__nfet_01v8     w=0.5  l=20   ad=0.145  as=0.145  pd=1.58  ps=1.58
XMRS3 nrs2 nb   nrs3 vss  sky130_fd_pr__nfet_01v8     w=0.5  l=20   ad=0.145  as=0.145  pd=1.58  ps=1.58
XMRS4 nrs3 nb   vss  vss  sky130_fd_pr__nfet_01v8     w=0.5  l=20   ad=0.145  as=0.145  pd=1.58  ps=1.58
XMR1  gp   gr   nr1  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.9  l=20   ad=0.261  as=0.261  pd=2.38  ps=2.38
XMR2  nr1  gr   ib   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.9  l=20   ad=0.261  as=0.261  pd=2.38  ps=2.38

* CC1 0.97 pF, ten times the pull-up gate; CC2 0.153 pF sets the loop's
* unity gain near 0.95 MHz with 63 deg at fast_hot
XCC1  d2   gp  sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCC2  d2   x   sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
.ends ddcc
