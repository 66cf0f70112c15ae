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
* the sinker's current is what Ls carries beyond Ld, read outside the drawn core
save i(VDD) v(vdd) l.xdut.xld.l1#branch l.xdut.xls.l1#branch
* sinker and bias device headroom, from node voltages alone
save v(xdut.xcore.px) v(xdut.xcore.x) v(xdut.xcore.dx) v(xdut.ibp)
tran 2n 4u uic
let power = -i(VDD)*v(vdd)
meas tran supply_w avg power from=3.5u to=4u
meas tran core_a avg l.xdut.xld.l1#branch from=3.5u to=4u
meas tran source_a avg l.xdut.xls.l1#branch from=3.5u to=4u
let sinker_a = source_a - core_a
let supply_mw = supply_w*1e3
let core_ma = core_a*1e3
let sinker_ua = sinker_a*1e6
print supply_mw core_ma sinker_ua

* source-drain voltages of Mp, its cascode Mpc, the bias device Md and its cascode Mdc
let sd_mp = v(vdd) - v(xdut.xcore.px)
let sd_mpc = v(xdut.xcore.px) - v(xdut.xcore.x)
let sd_md = v(vdd) - v(xdut.xcore.dx)
let sd_mdc = v(xdut.xcore.dx) - v(xdut.ibp)
meas tran vsd_mp avg sd_mp from=3.5u to=4u
meas tran vsd_mpc avg sd_mpc from=3.5u to=4u
meas tran vsd_md avg sd_md from=3.5u to=4u
meas tran vsd_mdc avg sd_mdc from=3.5u to=4u
.endc
.end
