meisink supply power, pd low
.include ../ip/meisink.spice
.param vdd=1.8

* supply ramp from zero, so the reference starts as it does in use
VDD vdd 0 pwl(0 0 1u {vdd})
VPD pd_drive 0 0
RPD pd_drive pd 100
VSRC src 0 0
RSRC src rfin 50
RLOAD rfout 0 50
CMIXER rfout 0 150f

XDUT rfin rfout pd vdd 0 meisink

.control
save i(VDD) v(vdd) l.xdut.xld.l1#branch @m.xdut.xcore.xsinker.xmp.msky130_fd_pr__pfet_01v8[id]
tran 2n 4u uic
let power = -i(VDD)*v(vdd)
meas tran supply_w avg power from=3.5u to=4u
meas tran core_a avg l.xdut.xld.l1#branch from=3.5u to=4u
meas tran sinker_a avg @m.xdut.xcore.xsinker.xmp.msky130_fd_pr__pfet_01v8[id] from=3.5u to=4u
let supply_mw = supply_w*1e3
let core_ma = core_a*1e3
let sinker_ua = sinker_a*1e6
print supply_mw core_ma sinker_ua
.endc
.end
