* tune_bank.spice
* ----------------------------------------------------------------
* reference mirror with binary f0 and Q banks
* ----------------------------------------------------------------

* ---------------------------------------------------------------- mirror unit
* A 15 um2 NMOS (about 2.4 % current sigma a unit in weak inversion) over a
* low-Vt cascode whose gate shares the mirror line. The Vt step and the
* wider cascode hold the unit drain near 0.13 V at every corner, so the
* reference and every output see the same drain voltage.
.subckt tune_bank_unit d g vss
XM1 s g vss vss sky130_fd_pr__nfet_01v8     w=2.5 l=6   ad=0.725 as=0.725 pd=5.58 ps=5.58
XM2 d g s   vss sky130_fd_pr__nfet_01v8_lvt w=8   l=1   ad=2.32  as=2.32  pd=16.6 ps=16.6
.ends tune_bank_unit

* ---------------------------------------------------------------- binary legs
.subckt tune_bank_leg2 d g vss
X1 d g vss tune_bank_unit
X2 d g vss tune_bank_unit
.ends tune_bank_leg2

.subckt tune_bank_leg4 d g vss
X1 d g vss tune_bank_leg2
X2 d g vss tune_bank_leg2
.ends tune_bank_leg4

.subckt tune_bank_leg8 d g vss
X1 d g vss tune_bank_leg4
X2 d g vss tune_bank_leg4
.ends tune_bank_leg8

.subckt tune_bank_leg16 d g vss
X1 d g vss tune_bank_leg8
X2 d g vss tune_bank_leg8
.ends tune_bank_leg16

.subckt tune_bank_leg32 d g vss
X1 d g vss tune_bank_leg16
X2 d g vss tune_bank_leg16
.ends tune_bank_leg32

* ---------------------------------------------------------------- leg switch
* The second inverter runs from the vcas rail, so an enabled switch is a
* cascode that holds its leg near the diode's drain voltage at any pin
* voltage. The switch is standard-Vt and 4 um long to keep its off leakage
* near 1 pA at 85 C. The second inverter's NMOS is long too, because its
* leakage is drawn from iref while the leg is on.
* While settle is high the first gate (a NOR of bit and settle) enables
* every leg, so the TA bias nodes charge at the top current during the hold.
.subckt tune_bank_switch out d bit settle vcas vdd vss
XMN1 bitb bit    vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN3 bitb settle vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP1 norm bit    vdd  vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP3 bitb settle norm vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN2 en   bitb vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=4   ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP2 en   bitb vcas vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1   ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS  out  en   d    vss sky130_fd_pr__nfet_01v8     w=0.42 l=4   ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends tune_bank_switch

* ---------------------------------------------------------------- bias cell unit
* Moderate inversion at 100 nA keeps the DDCC and bulk bias mirrors small.
.subckt tune_bank_bias_unit d g vss
XM1 s g vss vss sky130_fd_pr__nfet_01v8     w=2.5 l=3   ad=0.725 as=0.725 pd=5.58 ps=5.58
XM2 d g s   vss sky130_fd_pr__nfet_01v8_lvt w=8   l=1   ad=2.32  as=2.32  pd=16.6 ps=16.6
.ends tune_bank_bias_unit

* ---------------------------------------------------------------- bank
.subckt tune_bank iref f0 f1 f2 f3 f4 f5 q0 q1 q2 q3 q4 q5 ib1 ib2 ib3
+ iset1 iset2 iset3 ibias settle vdd vss

* reference diode
* I_LSB is iref over the unit count here (19 units, 5.26 nA). Add or remove
* units on these lines to move I_LSB and so centre f0. 19 units put f0 at
* 10 kHz at the nominal codes; 20 units gave 9.64 kHz.
XREF16 vg   vg   vss tune_bank_leg16
XREF2  vg   vg   vss tune_bank_leg2
XREF1  vg   vg   vss tune_bank_unit

* The top diode lifts iref to the vcas rail that gates every leg switch, so
* an enabled leg sits a few tenths of a volt above vg whatever the pin
* voltage. W/L 1 keeps vdd - v(iref) at 0.37 V at slow_cold, room for the
* reference source; the 0.42/8 device of the first cut left 0.25 V.
XMT    iref iref vg  vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* f0 bank, one unit always on
XFON   flon vg vss tune_bank_unit
XF0    fl0  vg vss tune_bank_unit
XF1    fl1  vg vss tune_bank_leg2
XF2    fl2  vg vss tune_bank_leg4
XF3    fl3  vg vss tune_bank_leg8
XF4    fl4  vg vss tune_bank_leg16
XF5    fl5  vg vss tune_bank_leg32
XSFON  fsum flon vdd settle iref vdd vss tune_bank_switch
XSF0   fsum fl0 f0 settle iref vdd vss tune_bank_switch
XSF1   fsum fl1 f1 settle iref vdd vss tune_bank_switch
XSF2   fsum fl2 f2 settle iref vdd vss tune_bank_switch
XSF3   fsum fl3 f3 settle iref vdd vss tune_bank_switch
XSF4   fsum fl4 f4 settle iref vdd vss tune_bank_switch
XSF5   fsum fl5 f5 settle iref vdd vss tune_bank_switch

* f0 total turned up
* Standard-Vt mirror under a low-Vt cascode on the same gate line. The Vt
* step holds the mirror drain 0.45 V to 0.6 V below vdd at every corner.
XPM    pm   fsum vdd vdd sky130_fd_pr__pfet_01v8     w=32 l=5 ad=9.28 as=9.28 pd=64.6 ps=64.6
XPC    fsum fsum pm  vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
XPMO   pmo  fsum vdd vdd sky130_fd_pr__pfet_01v8     w=32 l=5 ad=9.28 as=9.28 pd=64.6 ps=64.6
XPCO   qg   fsum pmo vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6

* Q diode, 24 units
* iset1, iset2 and iset3 all mirror this line, so Q depends only on
* the output units and not on the f0 bank or the PMOS stage.
XQD16  qg   qg vss tune_bank_leg16
XQD8   qg   qg vss tune_bank_leg8

* iset1 and iset2, 24 units each
XI1A   il1  qg vss tune_bank_leg16
XI1B   il1  qg vss tune_bank_leg8
XI2A   il2  qg vss tune_bank_leg16
XI2B   il2  qg vss tune_bank_leg8
XSI1   iset1 il1 vdd settle iref vdd vss tune_bank_switch
XSI2   iset2 il2 vdd settle iref vdd vss tune_bank_switch

* Q bank, one unit always on
XQON   qlon  qg vss tune_bank_unit
XQ0    ql0   qg vss tune_bank_unit
XQ1    ql1   qg vss tune_bank_leg2
XQ2    ql2   qg vss tune_bank_leg4
XQ3    ql3   qg vss tune_bank_leg8
XQ4    ql4   qg vss tune_bank_leg16
XQ5    ql5   qg vss tune_bank_leg32
XSQON  iset3 qlon vdd settle iref vdd vss tune_bank_switch
XSQ0   iset3 ql0  q0 settle iref vdd vss tune_bank_switch
XSQ1   iset3 ql1  q1 settle iref vdd vss tune_bank_switch
XSQ2   iset3 ql2  q2 settle iref vdd vss tune_bank_switch
XSQ3   iset3 ql3  q3 settle iref vdd vss tune_bank_switch
XSQ4   iset3 ql4  q4 settle iref vdd vss tune_bank_switch
XSQ5   iset3 ql5  q5 settle iref vdd vss tune_bank_switch

* ---------------------------------------------------------------- DDCC and bulk bias
* 40 nA from the reference, five times up in PMOS, then 200 nA into a
* two-unit diode whose outputs give 1.0 uA and 0.4 uA.
XBL    pb   vg   vss tune_bank_leg8
XPB    pb   pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPBO1  nb   pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPBO2  nb   pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPBO3  nb   pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPBO4  nb   pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPBO5  nb   pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58

XNB1   nb   nb vss tune_bank_bias_unit
XNB2   nb   nb vss tune_bank_bias_unit

XB1_1  ib1  nb vss tune_bank_bias_unit
XB1_2  ib1  nb vss tune_bank_bias_unit
XB1_3  ib1  nb vss tune_bank_bias_unit
XB1_4  ib1  nb vss tune_bank_bias_unit
XB1_5  ib1  nb vss tune_bank_bias_unit
XB1_6  ib1  nb vss tune_bank_bias_unit
XB1_7  ib1  nb vss tune_bank_bias_unit
XB1_8  ib1  nb vss tune_bank_bias_unit
XB1_9  ib1  nb vss tune_bank_bias_unit
XB1_10 ib1  nb vss tune_bank_bias_unit

XB2_1  ib2  nb vss tune_bank_bias_unit
XB2_2  ib2  nb vss tune_bank_bias_unit
XB2_3  ib2  nb vss tune_bank_bias_unit
XB2_4  ib2  nb vss tune_bank_bias_unit
XB2_5  ib2  nb vss tune_bank_bias_unit
XB2_6  ib2  nb vss tune_bank_bias_unit
XB2_7  ib2  nb vss tune_bank_bias_unit
XB2_8  ib2  nb vss tune_bank_bias_unit
XB2_9  ib2  nb vss tune_bank_bias_unit
XB2_10 ib2  nb vss tune_bank_bias_unit

XB3_1  ib3  nb vss tune_bank_bias_unit
XB3_2  ib3  nb vss tune_bank_bias_unit
XB3_3  ib3  nb vss tune_bank_bias_unit
XB3_4  ib3  nb vss tune_bank_bias_unit
XB3_5  ib3  nb vss tune_bank_bias_unit
XB3_6  ib3  nb vss tune_bank_bias_unit
XB3_7  ib3  nb vss tune_bank_bias_unit
XB3_8  ib3  nb vss tune_bank_bias_unit
XB3_9  ib3  nb vss tune_bank_bias_unit
XB3_10 ib3  nb vss tune_bank_bias_unit

XBB_1  ibias nb vss tune_bank_bias_unit
XBB_2  ibias nb vss tune_bank_bias_unit
XBB_3  ibias nb vss tune_bank_bias_unit
XBB_4  ibias nb vss tune_bank_bias_unit

* ---------------------------------------------------------------- wire estimates
* Gate lines run the length of the unit arrays.
CW_VG    vg   vss 20f
CW_VCAS  iref vss 10f
CW_QG    qg   vss 20f
CW_FSUM  fsum vss 10f
CW_PB    pb   vss 3f
CW_NB    nb   vss 5f
.ends tune_bank
