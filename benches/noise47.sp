noise47: LP output noise from 10 Hz to 20 kHz at Q 2
* ----------------------------------------------------------------------------
* noise47.sp  the noise bench at q = 47
* ----------------------------------------------------------------------------
.param fcode = 19
.param qcode = 47
.include noise_body.sp
