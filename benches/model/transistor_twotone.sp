meisink two-tone at 2.14 GHz for the model fit and its agreement
.include header.spice
.include cells.spice
.include top.spice
.param pin=-30
.param vtone={sqrt(8*50*1e-3*10**(pin/10))}
* a fixed 4 ps step with tight vntol and abstol: the IM3 at D sits 90 dB or
* more under the tones, and an 8 ps step left the record's floor only about
* 107 dB under them (design failures, "Two-tone floor at the 8 ps step")
.option reltol=1e-5 vntol=1e-8 abstol=1e-14

VDD vdd 0 {vdd}
VPD pd_drive 0 0
RPD pd_drive pd 100

VTONE1 src 0 dc 0 sin(0 {vtone} 2.135e9)
VTONE2 src2 src dc 0 sin(0 {vtone} 2.145e9)
RSRC src2 rfin 50
RLOAD rfout 0 50
CMIXER rfout 0 150f

XDUT rfin rfout pd vdd 0 meisink

.control
* the model bench gives each tone's level in dBm as -D level=N
alterparam pin = $level
reset
op
let drain_v = v(xdut.d)
let core_ma = @l.xdut.xld.l1[i]*1e3
let sinker_ua = (@l.xdut.xls.l1[i] - @l.xdut.xld.l1[i])*1e6
print drain_v core_ma sinker_ua

* 100 ns with the tones on, as the sinker's gate settles with a time constant
* near 40 ns, then exactly 200 ns at 4 ps
save v(rfout) v(xdut.d)
tran 4p 300n 100n 4p
linearize v(rfout) v(xdut.d)
write transistor_{$level}.raw v(rfout) v(xdut.d)
.endc
.end
