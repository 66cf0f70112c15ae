meisink supply current, pd high
.include ../ip/meisink.spice
.param vdd=1.8

* pd stays low until the reference and core conduct, then rises for 5 us
VDD vdd 0 pwl(0 0 1u {vdd})
VPD pd_drive 0 pwl(0 0 3u 0 3.0001u {vdd})
RPD pd_drive pd 100
VSRC src 0 0
RSRC src rfin 50
RLOAD rfout 0 50
CMIXER rfout 0 150f

XDUT rfin rfout pd vdd 0 meisink

.control
save i(VDD) l.xdut.xld.l1#branch
tran 5n 8u uic
meas tran core_on_a avg l.xdut.xld.l1#branch from=2.5u to=3u
meas tran supply_a avg i(VDD) from=7u to=8u
let core_on_ma = core_on_a*1e3
let supply_ua = -supply_a*1e6
print core_on_ma
if core_on_ma < 1
  echo "Error: the core drew under 1 mA before pd rose, so the power-down current would not be measured from a working state"
end
print supply_ua
.endc
.end
