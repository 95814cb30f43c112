* layout_frame_cell.spice
* ----------------------------------------------------------------
* test cell of the DDCCTA layout frame
* ----------------------------------------------------------------

.subckt frame_test pfet_drain pfet_gate pfet_source well nfet_drain nfet_gate nfet_source
+ nlvt_drain nlvt_gate nlvt_source cap_top cap_bottom vss

* ---------------------------------------------------------------- input device
* four 5/5 fingers with shared diffusions, bulk on the well tap
XP1A  pfet_drain  pfet_gate  pfet_source  well  sky130_fd_pr__pfet_01v8_lvt  w=5  l=5   ad=0.725  as=1.0875  pd=5.29  ps=7.935
XP1B  pfet_drain  pfet_gate  pfet_source  well  sky130_fd_pr__pfet_01v8_lvt  w=5  l=5   ad=0.725  as=1.0875  pd=5.29  ps=7.935
XP1C  pfet_drain  pfet_gate  pfet_source  well  sky130_fd_pr__pfet_01v8_lvt  w=5  l=5   ad=0.725  as=1.0875  pd=5.29  ps=7.935
XP1D  pfet_drain  pfet_gate  pfet_source  well  sky130_fd_pr__pfet_01v8_lvt  w=5  l=5   ad=0.725  as=1.0875  pd=5.29  ps=7.935

* ---------------------------------------------------------------- NMOS
XN1   nfet_drain  nfet_gate  nfet_source  vss   sky130_fd_pr__nfet_01v8      w=2  l=20  ad=0.58   as=0.58    pd=4.58  ps=4.58
XN2   nlvt_drain  nlvt_gate  nlvt_source  vss   sky130_fd_pr__nfet_01v8_lvt  w=2  l=1   ad=0.58   as=0.58    pd=4.58  ps=4.58

* ---------------------------------------------------------------- MIM
XC1   cap_top  cap_bottom  sky130_fd_pr__cap_mim_m3_1  w=15.66  l=15.66

.ends frame_test
