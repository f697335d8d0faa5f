* usecapcheck dantenna fall, tt=0 cards last
* ----------------------------------------------------------------
* dantenna_fall_late.sp    tt=0 cards after the kit section
* ----------------------------------------------------------------

* models, found through the sourcepath of the kit's .spiceinit
.lib cornerDIO.lib dio_tt
.include diode_cards.lib

* antenna diode of a clamp gate, cathode ramped over 100 ps
xd  0 k dantenna l=0.64u w=0.48u
vk  k 0 pwl(0 3.3 1n 3.3 1.1n 0)

* stop 20 ramps after the edge
.tran 1p 3.1n 0 1p
.end
