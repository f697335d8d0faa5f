* usecapcheck dantenna rise, kit cards
* ----------------------------------------------------------------
* dantenna_rise.sp    lone dantenna, cathode 0 V to 3.3 V
* ----------------------------------------------------------------

* models, found through the sourcepath of the kit's .spiceinit
.lib cornerDIO.lib dio_tt

* antenna diode of a clamp gate, cathode ramped over 100 ps
xd  0 k dantenna l=0.64u w=0.48u
vk  k 0 pwl(0 0 1n 0 1.1n 3.3)

* stop 20 ramps after the edge
.tran 1p 3.1n 0 1p
.end
