loop: return ratio of each DDCC loop in place
* ----------------------------------------------------------------------------
* loop.sp  Tian probe in the x feedback of U1, U2 and U3
* ----------------------------------------------------------------------------
* The DDCCTA is given here with a probe between the output stage (x) and the
* sense end of its well-B branch (xs), so each loop is opened with its real
* loads while the biquad wiring is the product's own. The probe points from x
* to xs because the other way round the operating point fails to converge in
* about half of the solves.
.param fcode = 19
.param qcode = 16
vsig vsig vsrc_dc dc 0 ac 0
.include fixture.sp
.include ../cells/biquad.spice

* Node a is held at AC ground, so the filter's own two-integrator loop
* through U1 (hp, TA1, a, TA2, lp, U1) stays shut out of the return ratio.
chold xdut.a vcm 1

.subckt ddccta yp1 yp2 yn1 yn2 x tp tn op on ib iset vbg vcm settle vdd vss
xddcc  yp1 yp2 yn1 yn2 x xs d1 d1 wella wellb ib vbg vcm settle vdd vss ddcc
dwa    vss wella sky130_fd_pr__model__parasitic__diode_ps2nw area=160  pj=60  off
dwb    vss wellb sky130_fd_pr__model__parasitic__diode_ps2nw area=160  pj=60  off
dwta   vss vdd   sky130_fd_pr__model__parasitic__diode_ps2nw area=6500 pj=330 off
vprobe x xs dc 0 ac 0
iprobe 0   x dc 0 ac 0
xta    tp tn op on iset vdd vss ta
.ends ddccta

.control
set num_threads=1

set wr_singlescale
set wr_vecnames
echo "warm-up operating point"
op
echo "measured operating point"
* the probe holds x 1 V above xs in the voltage run
foreach cell u1 u2 u3
  alter @v.xdut.x{$cell}.vprobe[acmag] = 1
  ac dec 40 10 100meg
  let load = v(xdut.x{$cell}.xs)
  let driver = load + 1
  wrdata loop_{$cell}_v.txt driver load
  alter @v.xdut.x{$cell}.vprobe[acmag] = 0
  alter @i.xdut.x{$cell}.iprobe[acmag] = 1
  ac dec 40 10 100meg
  let into_load = i(v.xdut.x{$cell}.vprobe)
  wrdata loop_{$cell}_i.txt into_load
  alter @i.xdut.x{$cell}.iprobe[acmag] = 0
end
.endc
.end
