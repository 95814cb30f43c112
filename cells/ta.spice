* ta.spice
* ----------------------------------------------------------------
* weak-inversion transconductor with triode degeneration
* ----------------------------------------------------------------

.subckt ta tp tn op on iset vdd vss
* op = g (tp - tn) is a class-A copy of the tp half alone. The two tails are
* separate, so that half carries exactly the degeneration current and a single
* NMOS mirror sits between the pair and op. on carries -4 times op, push-pull.

* ---------------------------------------------------------------- bias
* PMOS unit 24/1.5 under a 64/0.5 self-cascode top, 20 nA a unit at
* Iset = 100 nA. W/L 16 keeps iset between 0.55 V (900 nA, slow_cold) and
* vdd - 0.32 V (0.22 nA, fast_hot), inside the tune_bank pin range; a
* longer unit left it at 0.54 V at 100 nA.

* iset diode, five units (Iset)
XMB1B   iset_mid        iset      vdd             vdd  sky130_fd_pr__pfet_01v8      w=24   l=1.5   ad=6.96   as=6.96   pd=48.58   ps=48.58
XMB1T   iset            iset      iset_mid        vdd  sky130_fd_pr__pfet_01v8      w=64   l=0.5   ad=18.56  as=18.56  pd=128.6   ps=128.6
XMB2B   iset_mid        iset      vdd             vdd  sky130_fd_pr__pfet_01v8      w=24   l=1.5   ad=6.96   as=6.96   pd=48.58   ps=48.58
XMB2T   iset            iset      iset_mid        vdd  sky130_fd_pr__pfet_01v8      w=64   l=0.5   ad=18.56  as=18.56  pd=128.6   ps=128.6
XMB3B   iset_mid        iset      vdd             vdd  sky130_fd_pr__pfet_01v8      w=24   l=1.5   ad=6.96   as=6.96   pd=48.58   ps=48.58
XMB3T   iset            iset      iset_mid        vdd  sky130_fd_pr__pfet_01v8      w=64   l=0.5   ad=18.56  as=18.56  pd=128.6   ps=128.6
XMB4B   iset_mid        iset      vdd             vdd  sky130_fd_pr__pfet_01v8      w=24   l=1.5   ad=6.96   as=6.96   pd=48.58   ps=48.58
XMB4T   iset            iset      iset_mid        vdd  sky130_fd_pr__pfet_01v8      w=64   l=0.5   ad=18.56  as=18.56  pd=128.6   ps=128.6
XMB5B   iset_mid        iset      vdd             vdd  sky130_fd_pr__pfet_01v8      w=24   l=1.5   ad=6.96   as=6.96   pd=48.58   ps=48.58
XMB5T   iset            iset      iset_mid        vdd  sky130_fd_pr__pfet_01v8      w=64   l=0.5   ad=18.56  as=18.56  pd=128.6   ps=128.6

* tail of the tp half, six units (1.2 Iset)
XMTP1B  tail_p_mid      iset      vdd             vdd  sky130_fd_pr__pfet_01v8      w=24   l=1.5   ad=6.96   as=6.96   pd=48.58   ps=48.58
XMTP1T  source_p        iset      tail_p_mid      vdd  sky130_fd_pr__pfet_01v8      w=64   l=0.5   ad=18.56  as=18.56  pd=128.6   ps=128.6
XMTP2B  tail_p_mid      iset      vdd             vdd  sky130_fd_pr__pfet_01v8      w=24   l=1.5   ad=6.96   as=6.96   pd=48.58   ps=48.58
XMTP2T  source_p        iset      tail_p_mid      vdd  sky130_fd_pr__pfet_01v8      w=64   l=0.5   ad=18.56  as=18.56  pd=128.6   ps=128.6
XMTP3B  tail_p_mid      iset      vdd             vdd  sky130_fd_pr__pfet_01v8      w=24   l=1.5   ad=6.96   as=6.96   pd=48.58   ps=48.58
XMTP3T  source_p        iset      tail_p_mid      vdd  sky130_fd_pr__pfet_01v8      w=64   l=0.5   ad=18.56  as=18.56  pd=128.6   ps=128.6
XMTP4B  tail_p_mid      iset      vdd             vdd  sky130_fd_pr__pfet_01v8      w=24   l=1.5   ad=6.96   as=6.96   pd=48.58   ps=48.58
XMTP4T  source_p        iset      tail_p_mid      vdd  sky130_fd_pr__pfet_01v8      w=64   l=0.5   ad=18.56  as=18.56  pd=128.6   ps=128.6
XMTP5B  tail_p_mid      iset      vdd             vdd  sky130_fd_pr__pfet_01v8      w=24   l=1.5   ad=6.96   as=6.96   pd=48.58   ps=48.58
XMTP5T  source_p        iset      tail_p_mid      vdd  sky130_fd_pr__pfet_01v8      w=64   l=0.5   ad=18.56  as=18.56  pd=128.6   ps=128.6
XMTP6B  tail_p_mid      iset      vdd             vdd  sky130_fd_pr__pfet_01v8      w=24   l=1.5   ad=6.96   as=6.96   pd=48.58   ps=48.58
XMTP6T  source_p        iset      tail_p_mid      vdd  sky130_fd_pr__pfet_01v8      w=64   l=0.5   ad=18.56  as=18.56  pd=128.6   ps=128.6

* tail of the tn half, six units
XMTN1B  tail_n_mid      iset      vdd             vdd  sky130_fd_pr__pfet_01v8      w=24   l=1.5   ad=6.96   as=6.96   pd=48.58   ps=48.58
XMTN1T  source_n        iset      tail_n_mid      vdd  sky130_fd_pr__pfet_01v8      w=64   l=0.5   ad=18.56  as=18.56  pd=128.6   ps=128.6
XMTN2B  tail_n_mid      iset      vdd             vdd  sky130_fd_pr__pfet_01v8      w=24   l=1.5   ad=6.96   as=6.96   pd=48.58   ps=48.58
XMTN2T  source_n        iset      tail_n_mid      vdd  sky130_fd_pr__pfet_01v8      w=64   l=0.5   ad=18.56  as=18.56  pd=128.6   ps=128.6
XMTN3B  tail_n_mid      iset      vdd             vdd  sky130_fd_pr__pfet_01v8      w=24   l=1.5   ad=6.96   as=6.96   pd=48.58   ps=48.58
XMTN3T  source_n        iset      tail_n_mid      vdd  sky130_fd_pr__pfet_01v8      w=64   l=0.5   ad=18.56  as=18.56  pd=128.6   ps=128.6
XMTN4B  tail_n_mid      iset      vdd             vdd  sky130_fd_pr__pfet_01v8      w=24   l=1.5   ad=6.96   as=6.96   pd=48.58   ps=48.58
XMTN4T  source_n        iset      tail_n_mid      vdd  sky130_fd_pr__pfet_01v8      w=64   l=0.5   ad=18.56  as=18.56  pd=128.6   ps=128.6
XMTN5B  tail_n_mid      iset      vdd             vdd  sky130_fd_pr__pfet_01v8      w=24   l=1.5   ad=6.96   as=6.96   pd=48.58   ps=48.58
XMTN5T  source_n        iset      tail_n_mid      vdd  sky130_fd_pr__pfet_01v8      w=64   l=0.5   ad=18.56  as=18.56  pd=128.6   ps=128.6
XMTN6B  tail_n_mid      iset      vdd             vdd  sky130_fd_pr__pfet_01v8      w=24   l=1.5   ad=6.96   as=6.96   pd=48.58   ps=48.58
XMTN6T  source_n        iset      tail_n_mid      vdd  sky130_fd_pr__pfet_01v8      w=64   l=0.5   ad=18.56  as=18.56  pd=128.6   ps=128.6

* DC half of op, six units matching the tp tail
XMOD1B  op_dc_mid       iset      vdd             vdd  sky130_fd_pr__pfet_01v8      w=24   l=1.5   ad=6.96   as=6.96   pd=48.58   ps=48.58
XMOD1T  op              iset      op_dc_mid       vdd  sky130_fd_pr__pfet_01v8      w=64   l=0.5   ad=18.56  as=18.56  pd=128.6   ps=128.6
XMOD2B  op_dc_mid       iset      vdd             vdd  sky130_fd_pr__pfet_01v8      w=24   l=1.5   ad=6.96   as=6.96   pd=48.58   ps=48.58
XMOD2T  op              iset      op_dc_mid       vdd  sky130_fd_pr__pfet_01v8      w=64   l=0.5   ad=18.56  as=18.56  pd=128.6   ps=128.6
XMOD3B  op_dc_mid       iset      vdd             vdd  sky130_fd_pr__pfet_01v8      w=24   l=1.5   ad=6.96   as=6.96   pd=48.58   ps=48.58
XMOD3T  op              iset      op_dc_mid       vdd  sky130_fd_pr__pfet_01v8      w=64   l=0.5   ad=18.56  as=18.56  pd=128.6   ps=128.6
XMOD4B  op_dc_mid       iset      vdd             vdd  sky130_fd_pr__pfet_01v8      w=24   l=1.5   ad=6.96   as=6.96   pd=48.58   ps=48.58
XMOD4T  op              iset      op_dc_mid       vdd  sky130_fd_pr__pfet_01v8      w=64   l=0.5   ad=18.56  as=18.56  pd=128.6   ps=128.6
XMOD5B  op_dc_mid       iset      vdd             vdd  sky130_fd_pr__pfet_01v8      w=24   l=1.5   ad=6.96   as=6.96   pd=48.58   ps=48.58
XMOD5T  op              iset      op_dc_mid       vdd  sky130_fd_pr__pfet_01v8      w=64   l=0.5   ad=18.56  as=18.56  pd=128.6   ps=128.6
XMOD6B  op_dc_mid       iset      vdd             vdd  sky130_fd_pr__pfet_01v8      w=24   l=1.5   ad=6.96   as=6.96   pd=48.58   ps=48.58
XMOD6T  op              iset      op_dc_mid       vdd  sky130_fd_pr__pfet_01v8      w=64   l=0.5   ad=18.56  as=18.56  pd=128.6   ps=128.6

* NMOS cascode bias, one unit into a 1/20 diode
* The long diode puts ncas about 4.5 n UT above a unit's VGS, so every NMOS
* bottom device keeps 0.11 V to 0.16 V across it, tracking UT over temperature.
XMCB    ncas_mid        iset      vdd             vdd  sky130_fd_pr__pfet_01v8      w=24   l=1.5   ad=6.96   as=6.96   pd=48.58   ps=48.58
XMCT    ncas            iset      ncas_mid        vdd  sky130_fd_pr__pfet_01v8      w=64   l=0.5   ad=18.56  as=18.56  pd=128.6   ps=128.6
XMCD    ncas            ncas      vss             vss  sky130_fd_pr__nfet_01v8      w=1    l=20    ad=0.29   as=0.29   pd=2.58    ps=2.58

* ---------------------------------------------------------------- pair
* Low-Vt PMOS: a standard device needs about 1.0 V of VSG at -40 C, and a
* 0.95 V input leaves 0.65 V at 1.6 V. W/L 200 holds 240 nA a side in weak
* inversion. The lower
* device sets the current; the upper one (same gate) takes the drain swing so
* drain-induced lowering does not skew it against the degeneration devices.
XMPP    pair_p_mid      tp        source_p        vdd  sky130_fd_pr__pfet_01v8_lvt  w=140  l=0.7   ad=40.6   as=40.6   pd=280.6   ps=280.6
XMPPT   drain_p         tp        pair_p_mid      vdd  sky130_fd_pr__pfet_01v8_lvt  w=70   l=0.35  ad=20.3   as=20.3   pd=140.6   ps=140.6
XMPN    pair_n_mid      tn        source_n        vdd  sky130_fd_pr__pfet_01v8_lvt  w=140  l=0.7   ad=40.6   as=40.6   pd=280.6   ps=280.6
XMPNT   drain_n         tn        pair_n_mid      vdd  sky130_fd_pr__pfet_01v8_lvt  w=70   l=0.35  ad=20.3   as=20.3   pd=140.6   ps=140.6

* ---------------------------------------------------------------- degeneration
* The parallel pair (W/L 0.12 of the pair) is expansive and the series pair
* (0.56) compressive in weak inversion, so together they hold THD below 1 % at
* 100 mV peak. The gate-coupled pair alone would reach 1 % near 20 mV at this
* g. Same L as the pair, so both see one threshold roll-off.
XMDP    source_p        tp        source_n        vdd  sky130_fd_pr__pfet_01v8_lvt  w=17   l=0.7   ad=4.93   as=4.93   pd=34.58   ps=34.58
XMDN    source_n        tn        source_p        vdd  sky130_fd_pr__pfet_01v8_lvt  w=17   l=0.7   ad=4.93   as=4.93   pd=34.58   ps=34.58
XMSP    source_p        tp        middle          vdd  sky130_fd_pr__pfet_01v8_lvt  w=78   l=0.7   ad=22.62  as=22.62  pd=156.58  ps=156.58
XMSN    middle          tn        source_n        vdd  sky130_fd_pr__pfet_01v8_lvt  w=78   l=0.7   ad=22.62  as=22.62  pd=156.58  ps=156.58

* ---------------------------------------------------------------- NMOS mirrors
* Unit: 16/4 bottom (64 um2 for matching) under a 40/2 cascode at ncas. A
* self-cascode reached only 0.34 GOhm at op. Every signal-path NMOS is a unit.

* pair loads
XMLPB   load_p_mid      drain_p   vss             vss  sky130_fd_pr__nfet_01v8      w=16   l=4     ad=4.64   as=4.64   pd=32.58   ps=32.58
XMLPC   drain_p         ncas      load_p_mid      vss  sky130_fd_pr__nfet_01v8      w=40   l=2     ad=11.6   as=11.6   pd=80.58   ps=80.58
XMLNB   load_n_mid      drain_n   vss             vss  sky130_fd_pr__nfet_01v8      w=16   l=4     ad=4.64   as=4.64   pd=32.58   ps=32.58
XMLNC   drain_n         ncas      load_n_mid      vss  sky130_fd_pr__nfet_01v8      w=40   l=2     ad=11.6   as=11.6   pd=80.58   ps=80.58

* op sink, one unit from the tp half
XMOSB   op_sink_mid     drain_p   vss             vss  sky130_fd_pr__nfet_01v8      w=16   l=4     ad=4.64   as=4.64   pd=32.58   ps=32.58
XMOSC   op              ncas      op_sink_mid     vss  sky130_fd_pr__nfet_01v8      w=40   l=2     ad=11.6   as=11.6   pd=80.58   ps=80.58

* on sink, two units from the tn half
XMNS1B  on_sink1_mid    drain_n   vss             vss  sky130_fd_pr__nfet_01v8      w=16   l=4     ad=4.64   as=4.64   pd=32.58   ps=32.58
XMNS1C  on              ncas      on_sink1_mid    vss  sky130_fd_pr__nfet_01v8      w=40   l=2     ad=11.6   as=11.6   pd=80.58   ps=80.58
XMNS2B  on_sink2_mid    drain_n   vss             vss  sky130_fd_pr__nfet_01v8      w=16   l=4     ad=4.64   as=4.64   pd=32.58   ps=32.58
XMNS2C  on              ncas      on_sink2_mid    vss  sky130_fd_pr__nfet_01v8      w=40   l=2     ad=11.6   as=11.6   pd=80.58   ps=80.58

* turn of the tp half up to the on source
XMRB    turn_mid        drain_p   vss             vss  sky130_fd_pr__nfet_01v8      w=16   l=4     ad=4.64   as=4.64   pd=32.58   ps=32.58
XMRC    pgate_on        ncas      turn_mid        vss  sky130_fd_pr__nfet_01v8      w=40   l=2     ad=11.6   as=11.6   pd=80.58   ps=80.58

* ---------------------------------------------------------------- on source
* Unit: 60/2.9 bottom (174 um2 for matching) under a 60/0.4 self-cascode top.
* W/L 20 keeps it near weak inversion, which keeps the pgate_on pole (six
* gates at 120 nA) high enough for an on lag of about 2 degrees at 10 kHz.
XMQDB   pdiode_mid      pgate_on  vdd             vdd  sky130_fd_pr__pfet_01v8      w=60   l=2.9   ad=17.4   as=17.4   pd=120.6   ps=120.6
XMQDT   pgate_on        pgate_on  pdiode_mid      vdd  sky130_fd_pr__pfet_01v8      w=60   l=0.4   ad=17.4   as=17.4   pd=120.6   ps=120.6
XMQ1B   on_source1_mid  pgate_on  vdd             vdd  sky130_fd_pr__pfet_01v8      w=60   l=2.9   ad=17.4   as=17.4   pd=120.6   ps=120.6
XMQ1T   on              pgate_on  on_source1_mid  vdd  sky130_fd_pr__pfet_01v8      w=60   l=0.4   ad=17.4   as=17.4   pd=120.6   ps=120.6
XMQ2B   on_source2_mid  pgate_on  vdd             vdd  sky130_fd_pr__pfet_01v8      w=60   l=2.9   ad=17.4   as=17.4   pd=120.6   ps=120.6
XMQ2T   on              pgate_on  on_source2_mid  vdd  sky130_fd_pr__pfet_01v8      w=60   l=0.4   ad=17.4   as=17.4   pd=120.6   ps=120.6
.ends ta
