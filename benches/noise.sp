noise: LP output noise from 10 Hz to 20 kHz
* ----------------------------------------------------------------------------
* noise.sp  .noise of lp against vcm, plus well-junction shot noise
* ----------------------------------------------------------------------------
* BSIM4 gives the source and drain junctions no shot noise, so the junction
* currents of every device in the six pair wells are read at the operating
* point, and the transimpedance from each well to lp is taken with a 1 A AC
* current injected into it. The post script adds each junction's shot noise.
.param fcode = 19
.param qcode = 16
vsig vsig vsrc_dc dc 0 ac 1
.include fixture.sp
.include ../cells/ddccta.spice
.include ../cells/bias_loops.spice
.include ../cells/biquad.spice

* ------------------------------------------------------------ well injection
iu1a 0 xdut.xu1.xddcc.wella dc 0 ac 0
iu1b 0 xdut.xu1.xddcc.wellb dc 0 ac 0
iu2a 0 xdut.xu2.xddcc.wella dc 0 ac 0
iu2b 0 xdut.xu2.xddcc.wellb dc 0 ac 0
iu3a 0 xdut.xu3.xddcc.wella dc 0 ac 0
iu3b 0 xdut.xu3.xddcc.wellb dc 0 ac 0

.control
set num_threads=1

* A shunt of 1e-15 S on every node lets the operating point converge when
* warm. Below 0 C it would outweigh the cut-off resistors, so it stays off.
if $temp > 0
  option rshunt=1e15
end
set wr_singlescale
set wr_vecnames
echo "warm-up operating point"
op
echo "measured operating point"
op

* ------------------------------------------------------------ junction currents
* one table a well, a row a junction: current and its junction voltage
foreach cell u1 u2 u3
  echo "current voltage" > noise_junctions_{$cell}a.txt
  echo "current voltage" > noise_junctions_{$cell}b.txt
  foreach device xm2a xm2b xm2c xm2d
    let ibs = @m.xdut.x{$cell}.xddcc.{$device}.msky130_fd_pr__pfet_01v8_lvt[ibs]
    let ibd = @m.xdut.x{$cell}.xddcc.{$device}.msky130_fd_pr__pfet_01v8_lvt[ibd]
    let vbs = @m.xdut.x{$cell}.xddcc.{$device}.msky130_fd_pr__pfet_01v8_lvt[vbs]
    let vbd = vbs - @m.xdut.x{$cell}.xddcc.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]
    echo "$&ibs $&vbs" >> noise_junctions_{$cell}a.txt
    echo "$&ibd $&vbd" >> noise_junctions_{$cell}a.txt
  end
  foreach device xm1a xm1b xm1c xm1d
    let ibs = @m.xdut.x{$cell}.xddcc.{$device}.msky130_fd_pr__pfet_01v8_lvt[ibs]
    let ibd = @m.xdut.x{$cell}.xddcc.{$device}.msky130_fd_pr__pfet_01v8_lvt[ibd]
    let vbs = @m.xdut.x{$cell}.xddcc.{$device}.msky130_fd_pr__pfet_01v8_lvt[vbs]
    let vbd = vbs - @m.xdut.x{$cell}.xddcc.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]
    echo "$&ibs $&vbs" >> noise_junctions_{$cell}b.txt
    echo "$&ibd $&vbd" >> noise_junctions_{$cell}b.txt
  end
  foreach device xra1p xra1q xra2p xra2q xra3p xra3q
    let ibs = @m.xdut.x{$cell}.xddcc.{$device}.msky130_fd_pr__pfet_01v8[ibs]
    let ibd = @m.xdut.x{$cell}.xddcc.{$device}.msky130_fd_pr__pfet_01v8[ibd]
    let vbs = @m.xdut.x{$cell}.xddcc.{$device}.msky130_fd_pr__pfet_01v8[vbs]
    let vbd = vbs - @m.xdut.x{$cell}.xddcc.{$device}.msky130_fd_pr__pfet_01v8[vds]
    echo "$&ibs $&vbs" >> noise_junctions_{$cell}a.txt
    echo "$&ibd $&vbd" >> noise_junctions_{$cell}a.txt
  end
  foreach device xrb1p xrb1q xrb2p xrb2q xrb3p xrb3q
    let ibs = @m.xdut.x{$cell}.xddcc.{$device}.msky130_fd_pr__pfet_01v8[ibs]
    let ibd = @m.xdut.x{$cell}.xddcc.{$device}.msky130_fd_pr__pfet_01v8[ibd]
    let vbs = @m.xdut.x{$cell}.xddcc.{$device}.msky130_fd_pr__pfet_01v8[vbs]
    let vbd = vbs - @m.xdut.x{$cell}.xddcc.{$device}.msky130_fd_pr__pfet_01v8[vds]
    echo "$&ibs $&vbs" >> noise_junctions_{$cell}b.txt
    echo "$&ibd $&vbd" >> noise_junctions_{$cell}b.txt
  end
end

* ------------------------------------------------------------ well transimpedance
foreach well u1a u1b u2a u2b u3a u3b
  alter @i{$well}[acmag] = 1
  ac dec 20 10 20k
  let transimpedance = v(lp) - v(vcm)
  wrdata noise_well_{$well}.txt transimpedance
  alter @i{$well}[acmag] = 0
end

* ------------------------------------------------------------ circuit noise
noise v(lp, vcm) vsig dec 20 10 20k
let vn_circuit = onoise_total
wrdata noise_total.txt vn_circuit
.endc
.end
