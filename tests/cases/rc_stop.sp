* usecap test RC Stop
* ----------------------------------------------------------------
* rc_stop.sp    RC whose stop measure is never met
* ----------------------------------------------------------------

vin  in  0   pwl(0 0 1n 0 1.1n 1)
r1   in  out 1k
c1   out 0   1p
.options autostop
.meas tran stop when v(out)=5 rise=1
.end
