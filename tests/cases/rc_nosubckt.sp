* usecap test RC driving x1
* ----------------------------------------------------------------
* rc_nosubckt.sp    RC load on a subckt that no file defines
* ----------------------------------------------------------------

vin  in  0   pwl(0 0 1n 0 1.1n 1)
r1   in  out 1k
c1   out 0   1p
x1   out 0   usecap_nosuch
.end
