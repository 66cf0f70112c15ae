meisink two-tone at 2.14 GHz for the model fit and its agreement, -25 dBm a tone
.include header.spice
.include cells.spice
.include top.spice
.param pin=-25
.param vtone={sqrt(8*50*1e-3*10**(pin/10))}
.option reltol=1e-5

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
* 20 ns with the tones on, then exactly 200 ns at 8 ps
save v(rfout) v(xdut.d)
tran 8p 220n 20n 8p
linearize v(rfout) v(xdut.d)
write transistor_hi.raw v(rfout) v(xdut.d)
.endc
.end
