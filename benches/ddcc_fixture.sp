* ----------------------------------------------------------------------------
* ddcc_fixture.sp  one DDCC with its bias, sources and next stage
* ----------------------------------------------------------------------------
* Included by the DDCC block benches after they set vydc.

.include ../cells/ddccta.spice
.include ../cells/ddcc_wells.spice

* ---------------------------------------------------------------- supplies and bias
vsupply  vdd 0   {vdd}
vmid     vcm 0   {vdd/2}
* the bank's DDCC bias (ten units at iref / 19)
ibias    ib  0   1.06u

* vbg from a replica pair device at 1 uA with source and well at vcm
xrep1 vbg vbg vcm vcm sky130_fd_pr__pfet_01v8_lvt w=5 l=5 ad=0.725 as=1.0875 pd=5.29 ps=7.935
xrep2 vbg vbg vcm vcm sky130_fd_pr__pfet_01v8_lvt w=5 l=5 ad=0.725 as=1.0875 pd=5.29 ps=7.935
xrep3 vbg vbg vcm vcm sky130_fd_pr__pfet_01v8_lvt w=5 l=5 ad=0.725 as=1.0875 pd=5.29 ps=7.935
xrep4 vbg vbg vcm vcm sky130_fd_pr__pfet_01v8_lvt w=5 l=5 ad=0.725 as=1.0875 pd=5.29 ps=7.935
irep     vbg 0   1u

* ---------------------------------------------------------------- inputs
vsig_yp1 yp1s 0  dc {vydc} ac 0
vsig_yp2 yp2s 0  dc {vydc} ac 0
vsig_yn1 yn1s 0  dc {vydc} ac 0
vsig_yn2 yn2s 0  dc {vydc} ac 0
vtone_yp1 yp1t yp1s dc 0
vtone_yp2 yp2t yp2s dc 0
vtone_yn1 yn1t yn1s dc 0
vtone_yn2 yn2t yn2s dc 0
rsrc_yp1 yp1t yp1 10k
rsrc_yp2 yp2t yp2 10k
rsrc_yn1 yn1t yn1 10k
rsrc_yn2 yn2t yn2 10k

* settle pin, low unless a bench holds it
vsettle settle 0 dc 0

* ---------------------------------------------------------------- device and load
* The whole DDCCTA, its TA reading x as TA1 reads hp in the biquad, at the
* bias of the top f0 code (64 units of 5.26 nA), both outputs to vss
xdut yp1 yp2 yn1 yn2 x x vcm 0 0 ib iset_load vbg vcm settle vdd 0 ddccta
iload iset_load 0 337n
.include ../cells/ddccta.spice

* 0.5 pF output pin load
xcload x   0   sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
