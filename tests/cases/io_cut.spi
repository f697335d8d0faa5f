* ----------------------------------------------------------------
* io_cut.spi    sg13g2_IOPadIn cut off in its second device line
* ----------------------------------------------------------------

.subckt sg13g2_IOPadIn vss vdd iovss iovdd p2c pad
Xdcndiode iovss pad iovdd sg13g2_DCNDiode
Xdcpdiode pad iov
