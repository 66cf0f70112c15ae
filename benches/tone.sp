meisink single tone through the whole circuit after a supply ramp
.include ../ip/meisink.spice
.param vdd=1.8
.param pin=-30
.param vtone={sqrt(8*50*1e-3*10**(pin/10))}

* supply ramp, tone on at 1.5 us, 200 ns record (428 periods) from 1.6 us
VDD vdd 0 pwl(0 0 1u {vdd})
VPD pd_drive 0 0
RPD pd_drive pd 100
VSRC src 0 dc 0 sin(0 {vtone} 2.14e9 1.5u)
RSRC src rfin 50
RLOAD rfout 0 50
CMIXER rfout 0 150f

XDUT rfin rfout pd vdd 0 meisink

.control
save v(rfout)
tran 8p 1.8u 1.6u 20p uic
linearize v(rfout)
write tone.raw v(rfout)
.endc
.end
