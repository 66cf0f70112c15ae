meisink wake-up after power-down
.include ../ip/meisink.spice
.param vdd=1.8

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
save v(pd) l.xdut.xld.l1#branch l.xdut.xls.l1#branch @m.xdut.xbuffer.xfollower.msky130_fd_pr__nfet_01v8_lvt[id]
tran 1n 8u 0 2n uic
* the sinker's current is what Ls carries beyond Ld, read outside the drawn core
let sinker = l.xdut.xls.l1#branch - l.xdut.xld.l1#branch
write wake.raw v(pd) l.xdut.xld.l1#branch sinker @m.xdut.xbuffer.xfollower.msky130_fd_pr__nfet_01v8_lvt[id]
.endc
.end
