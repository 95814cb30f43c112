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
XM1A  d1   vbg s    wellb sky130_fd_pr__pfet_01v8_lvt w=5    l=5    ad=0.725  as=1.0875 pd=5.29  ps=7.935
XM1B  d1   vbg s    wellb sky130_fd_pr__pfet_01v8_lvt w=5    l=5    ad=0.725  as=1.0875 pd=5.29  ps=7.935
XM1C  d1   vbg s    wellb sky130_fd_pr__pfet_01v8_lvt w=5    l=5    ad=0.725  as=1.0875 pd=5.29  ps=7.935
XM1D  d1   vbg s    wellb sky130_fd_pr__pfet_01v8_lvt w=5    l=5    ad=0.725  as=1.0875 pd=5.29  ps=7.935
XM2A  d2   vbg s    wella sky130_fd_pr__pfet_01v8_lvt w=5    l=5    ad=0.725  as=1.0875 pd=5.29  ps=7.935
XM2B  d2   vbg s    wella sky130_fd_pr__pfet_01v8_lvt w=5    l=5    ad=0.725  as=1.0875 pd=5.29  ps=7.935
XM2C  d2   vbg s    wella sky130_fd_pr__pfet_01v8_lvt w=5    l=5    ad=0.725  as=1.0875 pd=5.29  ps=7.935
XM2D  d2   vbg s    wella sky130_fd_pr__pfet_01v8_lvt w=5    l=5    ad=0.725  as=1.0875 pd=5.29  ps=7.935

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

* Pseudo-resistors and settle switches, one chain an input. Each chain meets
* at a middle node m: on the input side a standard-Vt device with gate,
* source and bulk on the input, in a small n-well of its own tied to the
* input; on the well side one with gate, source and bulk on the pair well.
* Whichever way the input and the well differ, the device that takes the
* drop sits at V_GS = 0 with its junction at m reversed, and the other one
* keeps m within tens of mV of the lower side. A p+ diffusion of the input in
* the pair well would conduct forward as soon as an input sits 0.2 V above
* its well, which shunted well B by 1 GOhm at 27 C with yn1 alone at 1.1 V.
* L = 1 um keeps the gate capacitance between input and well near 1.4 fF.
*
* The settle switches are low-Vt PMOS in the same two wells, across each
* half of the chain. While settle is high every well sits at the mean of its
* three inputs through equal switches, with the x loop closed, so the wells
* keep the right charge when it falls. With the inputs near mid-supply a
* switch has 0.8 V of V_SG when on and is 0.7 V past off when open. An NMOS
* switch would put an n+ diffusion on the well, which leaks 0.3 pA to the
* substrate at 85 C, a fifth of the well diode.
XSIN  settleb settle vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
XSIP  settleb settle vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.84 l=0.5  ad=0.244 as=0.244 pd=2.26 ps=2.26
XRA1I  ma1   yp1     yp1   yp1   sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRA1W  ma1   wella   wella wella sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSA1I  ma1   settleb yp1   yp1   sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSA1W  ma1   settleb wella wella sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRA2I  ma2   yp2     yp2   yp2   sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRA2W  ma2   wella   wella wella sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSA2I  ma2   settleb yp2   yp2   sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSA2W  ma2   settleb wella wella sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRA3I  ma3   vcm     vcm   vcm   sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRA3W  ma3   wella   wella wella sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSA3I  ma3   settleb vcm   vcm   sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSA3W  ma3   settleb wella wella sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRB1I  mb1   yn1     yn1   yn1   sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRB1W  mb1   wellb   wellb wellb sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSB1I  mb1   settleb yn1   yn1   sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSB1W  mb1   settleb wellb wellb sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRB2I  mb2   yn2     yn2   yn2   sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRB2W  mb2   wellb   wellb wellb sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSB2I  mb2   settleb yn2   yn2   sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSB2W  mb2   settleb wellb wellb sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRB3I  mb3   xs      xs    xs    sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRB3W  mb3   wellb   wellb wellb sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSB3I  mb3   settleb xs    xs    sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSB3W  mb3   settleb wellb wellb sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42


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

* ---------------------------------------------------------------- wire estimates
* top-plate wiring of the wells and short local nets
CWA   wella vss 5f
CWB   wellb vss 5f
CWS   s     vss 3f
CWD1  d1    vss 2f
CWD2  d2    vss 3f
CWGP  gp    vss 2f
CWNB  nb    vss 2f

* MIM bottom plates on metal 3, about 35 aF/um2 to the substrate
CPY1  yp1   vss 17f
CPY2  yp2   vss 17f
CPY3  vcm   vss 17f
CPN1  yn1   vss 17f
CPN2  yn2   vss 17f
CPX   x     vss 22f
CPGP  gp    vss 17f

.ends ddcc
