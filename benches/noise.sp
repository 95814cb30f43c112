noise: LP output noise from 10 Hz to 20 kHz
* ----------------------------------------------------------------------------
* noise.sp  .noise of lp against vcm, plus well-junction shot noise
* ----------------------------------------------------------------------------
.param fcode = 19
.param qcode = 16
.include noise_body.sp
