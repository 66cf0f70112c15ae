meisink s-parameters in band
.include ../ip/meisink.spice
.param vdd=1.8
.csparam Rbase=50

VDD vdd 0 {vdd}
VPD pd_drive 0 0
RPD pd_drive pd 100

* ports alone terminate rfin and rfout
VP1 rfin 0 dc 0 ac 1 portnum 1 z0 50
VP2 rfout 0 dc 0 ac 0 portnum 2 z0 50
CMIXER rfout 0 150f

XDUT rfin rfout pd vdd 0 meisink

.control
sp lin 51 1.9e9 2.4e9
wrs2p sp.s2p
.endc
.end
