meisink wake-up and supply current for the model fit
.include header.spice
.include cells.spice
.include top.spice

* pd high through the supply ramp, low at 1.5 us, high at 4 us, low again at 6 us
VDD vdd 0 pwl(0 0 1u {vdd})
VPD pd_drive 0 pwl(0 {vdd} 1.5u {vdd} 1.5001u 0 4u 0 4.0001u {vdd} 6u {vdd} 6.0001u 0)
RPD pd_drive pd 100
VSRC src 0 0
RSRC src rfin 50
RLOAD rfout 0 50
CMIXER rfout 0 150f

XDUT rfin rfout pd vdd 0 meisink

.control
save v(pd) i(VDD) l.xdut.xld.l1#branch
tran 1n 8u 0 2n uic
write transistor_wake.raw v(pd) i(VDD) l.xdut.xld.l1#branch
.endc
.end
