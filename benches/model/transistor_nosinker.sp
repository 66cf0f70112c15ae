meisink two-tone at 2.14 GHz with the sinker's bias off
.include header.spice
.include cells.spice
.include top.spice
.param pin=-30
.param vtone={sqrt(8*50*1e-3*10**(pin/10))}
.option reltol=1e-5 vntol=1e-8 abstol=1e-14

VDD vdd 0 {vdd}
VPD pd_drive 0 0
RPD pd_drive pd 100

VTONE1 src 0 dc 0 sin(0 {vtone} 2.135e9)
VTONE2 src2 src dc 0 sin(0 {vtone} 2.145e9)
RSRC src2 rfin 50
RLOAD rfout 0 50
CMIXER rfout 0 150f

* the sinker's bias diode tied to vdd
RSINKEROFF vdd xdut.ibp 1

XDUT rfin rfout pd vdd 0 meisink

.control
* the level in dBm comes from the model bench as -D level=N
alterparam pin = $level
reset
save v(rfout) v(xdut.d)
tran 4p 300n 100n 4p
linearize v(rfout) v(xdut.d)
write transistor_off_{$level}.raw v(rfout) v(xdut.d)
.endc
.end
