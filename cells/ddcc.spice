* ddcc.spice
* ----------------------------------------------------------------
* multiple-input bulk-driven DDCC with class-AB output
* ----------------------------------------------------------------

.subckt ddcc yp1 yp2 yn1 yn2 x xs d1 d1s ib vbg vcm vdd vss
* xs is the far end of the x branch of well B and d1s the gate of the FVF
* shunt. The level above ties xs to x and d1s to d1, and a loop bench opens
* the x loop and the FVF loop there.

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
* 0.500 pF each (15.66 um square with the kit's edge term), top plate on
* the well
XCA1  wella yp1 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCA2  wella yp2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCA3  wella vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCB1  wellb yn1 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCB2  wellb yn2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCB3  wellb xs  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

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

* Pair wells of 23 x 7 um (four fingers in a row, the pseudo-resistor
* strips and the n-tap). The kit sets scale=1e-6, so the diode takes its
* area in um2 and its perimeter in um. The trailing off keeps signoff from
* turning the line into a subcircuit call, which this plain model can't
* serve; it only seeds the first DC guess of a reverse-biased diode.
DWA   vss wella sky130_fd_pr__model__parasitic__diode_ps2nw area=160 pj=60 off
DWB   vss wellb sky130_fd_pr__model__parasitic__diode_ps2nw area=160 pj=60 off

* ---------------------------------------------------------------- class-AB output
* pull-down, three FVF-shunt units (1.5 uA at balance)
XM6A  x    d2  vss  vss   sky130_fd_pr__nfet_01v8_lvt w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58
XM6B  x    d2  vss  vss   sky130_fd_pr__nfet_01v8_lvt w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58
XM6C  x    d2  vss  vss   sky130_fd_pr__nfet_01v8_lvt w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58

* pull-up, three bias units (1.5 uA quiescent, mirrored from the ib diode)
XM9A  x    gp  vdd  vdd   sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58
XM9B  x    gp  vdd  vdd   sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58
XM9C  x    gp  vdd  vdd   sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58

* Pull-up gate held at the ib diode through a pseudo-resistor in its own
* n-well tied to ib. L = 1 um: with L = 4 um the DC solution at slow_cold
* fell back to a transient operating point.
XRGP  gp   ib  ib   ib    sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.0588 as=0.1218 pd=0.7   ps=1.42
XRGQ  ib   gp  gp   ib    sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.1218 as=0.0588 pd=1.42  ps=0.7
DWG   vss ib sky130_fd_pr__model__parasitic__diode_ps2nw area=25 pj=20 off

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
CPY1  yp1   vss 9f
CPY2  yp2   vss 9f
CPY3  vcm   vss 9f
CPN1  yn1   vss 9f
CPN2  yn2   vss 9f
CPX   x     vss 14f
CPGP  gp    vss 17f

.ends ddcc
