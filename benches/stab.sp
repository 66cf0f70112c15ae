meisink stability, 0.1 to 10 GHz
.include ../ip/meisink.spice
.param vdd=1.8
.csparam Rbase=50

VDD vdd 0 {vdd}
VPD pd_drive 0 0
RPD pd_drive pd 100

* no mixer load: K > 1 and |delta| < 1 then hold for every passive load
VP1 rfin 0 dc 0 ac 1 portnum 1 z0 50
VP2 rfout 0 dc 0 ac 0 portnum 2 z0 50

XDUT rfin rfout pd vdd 0 meisink

.control
sp dec 100 0.1e9 10e9
wrs2p stab.s2p
.endc
.end
