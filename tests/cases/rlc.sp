rlc second-order test response for the measurement code
* ---------------------------------------------------------------------------
* rlc.sp  writes rlc.txt, an ngspice table of known f0 and Q
* ---------------------------------------------------------------------------
* Series RLC driven from vsig: lp is across C, bp across R.
* f0 = 1 / (2 pi sqrt(L C)) = 10.066 kHz, Q = sqrt(L / C) / R = 2.00
vsig vsig 0 dc 0 ac 1
l1   vsig n1 25m
c1   lp 0 10n
r1   n1 lp 790.57
e1   bp 0 n1 lp 1
.control
set wr_singlescale
set wr_vecnames
ac dec 40 100 1meg
wrdata rlc.txt v(lp) v(bp) v(vsig)
.endc
.end
