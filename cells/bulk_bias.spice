* bulk_bias.spice
* ----------------------------------------------------------------
* half-supply vcm buffer and pair gate replica
* ----------------------------------------------------------------

.subckt bulk_bias ibias vcm vcms vbg vbgs vdd vss
* vcms is the buffer input and vbgs the replica gate. The level above ties
* them to vcm and vbg, and a loop bench opens each loop there.

* ---------------------------------------------------------------- bias
* ibias diode, eight 50 nA units
* Narrow and long, in strong inversion, so the pin stays at least 0.4 V
* below vdd when fast and hot and the mirror copies hold within a few %.
XPB1  ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB2  ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB3  ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB4  ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB5  ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6  ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB7  ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB8  ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* NMOS line, 100 nA, in 50 nA units in weak inversion
XPN1  nb    ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPN2  nb    ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNB1  nb    nb    vss vss sky130_fd_pr__nfet_01v8     w=5   l=2 ad=1.45  as=1.45  pd=10.6 ps=10.6
XNB2  nb    nb    vss vss sky130_fd_pr__nfet_01v8     w=5   l=2 ad=1.45  as=1.45  pd=10.6 ps=10.6

* ---------------------------------------------------------------- half supply
* Two equal composite diodes (0.9/40 as two 0.9/20 in series), each in its
* own well with bulk on its top source, so the midpoint is vdd / 2 without
* a body-effect error. The aspect holds the divider near 100 nA at 1.8 V.
* The 36 um2 halves and the buffer together give a vcm sigma near 2 mV.
* The split capacitor keeps the midpoint at half of any supply step.
XDT1  dt    mid   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.9 l=20 ad=0.261 as=0.261 pd=2.38 ps=2.38
XDT2  mid   mid   dt  vdd sky130_fd_pr__pfet_01v8_lvt w=0.9 l=20 ad=0.261 as=0.261 pd=2.38 ps=2.38
XDB1  db    vss   mid mid sky130_fd_pr__pfet_01v8_lvt w=0.9 l=20 ad=0.261 as=0.261 pd=2.38 ps=2.38
XDB2  vss   vss   db  mid sky130_fd_pr__pfet_01v8_lvt w=0.9 l=20 ad=0.261 as=0.261 pd=2.38 ps=2.38
* Well diodes take um2 and um, because the kit sets scale=1e-6. The
* trailing off stops signoff from turning the line into a subcircuit call
* and only seeds the first DC guess.
DWM   vss   mid   sky130_fd_pr__model__parasitic__diode_ps2nw area=100 pj=90 off
XCMT  mid   vdd   sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
XCMB  mid   vss   sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81

* ---------------------------------------------------------------- vcm buffer
* Two-stage follower with Miller compensation. In place, the signal drives
* current into vcm through the well capacitors and the TA gates, so the
* output impedance above the band lands on hp, notch and lp. The stage
* currents are four and eight times those of the first design for that
* reason: 240 kOhm near 200 kHz became 31 kOhm at most (bias_block, typical).

* Tail of 400 nA, four mirror units a side. The 90 um2 input pair keeps
* flicker noise low, and its gm sets the loop bandwidth with Cc.
XT1   t1    nb    vss vss sky130_fd_pr__nfet_01v8     w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
XT2   t1    nb    vss vss sky130_fd_pr__nfet_01v8     w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMA   oa    vcms  t1  vss sky130_fd_pr__nfet_01v8     w=20 l=4.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMB   o1    mid   t1  vss sky130_fd_pr__nfet_01v8     w=20 l=4.5 ad=5.8 as=5.8 pd=40.6 ps=40.6

* Loads of 64 um2 at 200 nA keep the mirror offset low at the larger current.
XLA   oa    oa    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6
XLB   o1    oa    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6

* Output stage of 3.2 uA. Its gm sets the output impedance above the loop
* bandwidth. It has sixteen times the load aspect for sixteen times the
* load current, so its gate sits at the mirror voltage and the systematic
* offset stays near 30 uV.
XM6_1 vcm   o1    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
XM6_2 vcm   o1    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
XM6_3 vcm   o1    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
XM6_4 vcm   o1    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
XM6_5 vcm   o1    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
XM6_6 vcm   o1    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
XM6_7 vcm   o1    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
XM6_8 vcm   o1    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6

* sink, eight units of 400 nA
XM7_1 vcm   nb    vss vss sky130_fd_pr__nfet_01v8     w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XM7_2 vcm   nb    vss vss sky130_fd_pr__nfet_01v8     w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XM7_3 vcm   nb    vss vss sky130_fd_pr__nfet_01v8     w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XM7_4 vcm   nb    vss vss sky130_fd_pr__nfet_01v8     w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XM7_5 vcm   nb    vss vss sky130_fd_pr__nfet_01v8     w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XM7_6 vcm   nb    vss vss sky130_fd_pr__nfet_01v8     w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XM7_7 vcm   nb    vss vss sky130_fd_pr__nfet_01v8     w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XM7_8 vcm   nb    vss vss sky130_fd_pr__nfet_01v8     w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6

* Cc of 2.5 pF. The output pole moved up with the output gm, so Cc came
* down from 3.5 pF to widen the loop to about 280 kHz at 60 deg with 4.5 pF
* on vcm. A decoupling MIM on vcm was tried and lowered the margin without
* lowering the peak.
XCC   o1    vcm   sky130_fd_pr__cap_mim_m3_1 w=35.36 l=35.36

* ---------------------------------------------------------------- pair replica
* One finger of the DDCC pair device at a quarter of its 1.0 uA, so that
* its current density, and so vbg, are those of the whole pair device. A
* fixed 250 nA flows into its source and well (sr), and the loop below
* moves vbg until sr sits on vcm. The drain diode has the density of the
* DDCC FVF shunt (4/1 at 0.5 uA), so the replica drain follows the pair
* drains, which are worth 5 % to 8 % of current per volt.
XPR1  sr    ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPR2  sr    ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPR3  sr    ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPR4  sr    ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPR5  sr    ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

XMR   dr    vbgs  sr  sr  sky130_fd_pr__pfet_01v8_lvt w=5 l=5 ad=0.725 as=1.0875 pd=5.29 ps=7.935
DWR   vss   sr    sky130_fd_pr__model__parasitic__diode_ps2nw area=50 pj=28 off
XMDR  dr    dr    vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- vbg loop
* Two-stage amplifier from sr and vcm to vbg, 20 nA tail and 100 nA output
* stage. The output is a PMOS over a small sink, so vbg can go down to 60 mV
* when cold. The 56 um2 pair keeps the vbg offset near 1 mV. Cc of 2 pF
* gives about 58 deg with 5 pF of pair gates on vbg.
XT3   t2    nb    vss vss sky130_fd_pr__nfet_01v8     w=2   l=2 ad=0.58  as=0.58  pd=4.58 ps=4.58
XMC   oc    sr    t2  vss sky130_fd_pr__nfet_01v8     w=8   l=7 ad=2.32  as=2.32  pd=16.6 ps=16.6
XMD   o2    vcm   t2  vss sky130_fd_pr__nfet_01v8     w=8   l=7 ad=2.32  as=2.32  pd=16.6 ps=16.6
XLC   oc    oc    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1   l=8 ad=0.29  as=0.29  pd=2.58 ps=2.58
XLD   o2    oc    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1   l=8 ad=0.29  as=0.29  pd=2.58 ps=2.58

XM8_1  vbg  o2    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1   l=8 ad=0.29  as=0.29  pd=2.58 ps=2.58
XM8_2  vbg  o2    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1   l=8 ad=0.29  as=0.29  pd=2.58 ps=2.58
XM8_3  vbg  o2    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1   l=8 ad=0.29  as=0.29  pd=2.58 ps=2.58
XM8_4  vbg  o2    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1   l=8 ad=0.29  as=0.29  pd=2.58 ps=2.58
XM8_5  vbg  o2    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1   l=8 ad=0.29  as=0.29  pd=2.58 ps=2.58
XM8_6  vbg  o2    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1   l=8 ad=0.29  as=0.29  pd=2.58 ps=2.58
XM8_7  vbg  o2    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1   l=8 ad=0.29  as=0.29  pd=2.58 ps=2.58
XM8_8  vbg  o2    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1   l=8 ad=0.29  as=0.29  pd=2.58 ps=2.58
XM8_9  vbg  o2    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1   l=8 ad=0.29  as=0.29  pd=2.58 ps=2.58
XM8_10 vbg  o2    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1   l=8 ad=0.29  as=0.29  pd=2.58 ps=2.58

XNS1  vbg   nb    vss vss sky130_fd_pr__nfet_01v8     w=5   l=2 ad=1.45  as=1.45  pd=10.6 ps=10.6
XNS2  vbg   nb    vss vss sky130_fd_pr__nfet_01v8     w=5   l=2 ad=1.45  as=1.45  pd=10.6 ps=10.6

XCR   o2    vbg   sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62

* ---------------------------------------------------------------- wire estimates
CW_MID  mid  vss 5f
CW_O1   o1   vss 3f
CW_O2   o2   vss 3f
CW_VBG  vbg  vss 5f
CW_SR   sr   vss 5f
CW_NB   nb   vss 10f
.ends bulk_bias
