ddcc gain from each y input to x at 1 kHz
* ddcc_gain.sp
* ----------------------------------------------------------------
* DDCC tracking error over its four y inputs
* ----------------------------------------------------------------

.control
set num_threads=1

* The pseudo-resistor nodes need far more than the default 100 DC
* iterations. At ff, -40 C and 1.95 V, 1000 still ends in gmin and source
* stepping failures and a transient operating point; 10000 converges.
option itl1=10000
op

* one y input at a time
ac lin 1 1k 1k
let error = mag(v(x)/v(yp1) - 1)
set error_yp1 = "$&error"
let error = abs(mag(v(x)/v(yp1)) - 1)
set magerr_yp1 = "$&error"
alter @vsig_yp1[acmag] = 0
alter @vsig_yp2[acmag] = 1
ac lin 1 1k 1k
let error = mag(v(x)/v(yp2) - 1)
set error_yp2 = "$&error"
let error = abs(mag(v(x)/v(yp2)) - 1)
set magerr_yp2 = "$&error"
alter @vsig_yp2[acmag] = 0
alter @vsig_yn1[acmag] = 1
ac lin 1 1k 1k
let error = mag(v(x)/v(yn1) + 1)
set error_yn1 = "$&error"
let error = abs(mag(-v(x)/v(yn1)) - 1)
set magerr_yn1 = "$&error"
alter @vsig_yn1[acmag] = 0
alter @vsig_yn2[acmag] = 1
ac lin 1 1k 1k
let error = mag(v(x)/v(yn2) + 1)
set error_yn2 = "$&error"
let error = abs(mag(-v(x)/v(yn2)) - 1)
set magerr_yn2 = "$&error"

* worst of four, complex error so that phase counts too
let err_yp1_pct = 100*$error_yp1
let err_yp2_pct = 100*$error_yp2
let err_yn1_pct = 100*$error_yn1
let err_yn2_pct = 100*$error_yn2
compose errors values $error_yp1 $error_yp2 $error_yn1 $error_yn2
let err_pct = 100*vecmax(errors)
compose magerrors values $magerr_yp1 $magerr_yp2 $magerr_yn1 $magerr_yn2
let err_mag_pct = 100*vecmax(magerrors)
print err_yp1_pct err_yp2_pct err_yn1_pct err_yn2_pct
print err_pct

* magnitude alone, for reference
print err_mag_pct
.endc

* ---------------------------------------------------------------- supplies and bias
vsupply  vdd 0   {vdd}
vmid     vcm 0   {vdd/2}
ibias    ib  0   1u

* vbg from a replica pair device at 1 uA with source and well at vcm
xrep1 vbg vbg vcm vcm sky130_fd_pr__pfet_01v8_lvt w=5 l=5 ad=0.725 as=1.0875 pd=5.29 ps=7.935
xrep2 vbg vbg vcm vcm sky130_fd_pr__pfet_01v8_lvt w=5 l=5 ad=0.725 as=1.0875 pd=5.29 ps=7.935
xrep3 vbg vbg vcm vcm sky130_fd_pr__pfet_01v8_lvt w=5 l=5 ad=0.725 as=1.0875 pd=5.29 ps=7.935
xrep4 vbg vbg vcm vcm sky130_fd_pr__pfet_01v8_lvt w=5 l=5 ad=0.725 as=1.0875 pd=5.29 ps=7.935
irep     vbg 0   1u

* ---------------------------------------------------------------- inputs
vsig_yp1 yp1s 0  dc {vydc} ac 1
vsig_yp2 yp2s 0  dc {vydc} ac 0
vsig_yn1 yn1s 0  dc {vydc} ac 0
vsig_yn2 yn2s 0  dc {vydc} ac 0
rsrc_yp1 yp1s yp1 10k
rsrc_yp2 yp2s yp2 10k
rsrc_yn1 yn1s yn1 10k
rsrc_yn2 yn2s yn2 10k

* ---------------------------------------------------------------- device and load
xdut yp1 yp2 yn1 yn2 x x d1 d1 ib vbg vcm 0 vdd 0 ddcc

* 0.5 pF output load and the CB of the next cell, its well taken as AC ground
xcload x   0   sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcnext vcm x   sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

.end
