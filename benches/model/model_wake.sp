meisink model wake-up
.include corner.spice
.include model_card.spice

VDD vdd 0 {vdd}
VPD pd_drive 0 pwl(0 {vdd} 0.5u {vdd} 0.5001u 0)
RPD pd_drive pd 100
VSRC src 0 0
RSRC src rfin 50
RLOAD rfout 0 50
CMIXER rfout 0 150f

NDUT rfin rfout pd vdd 0 meisink_fitted

.control
pre_osdi meisink.osdi
save v(pd) i(vdd)
tran 1n 2.5u 0 2n
write model_wake.raw v(pd) i(vdd)
.endc
.end
