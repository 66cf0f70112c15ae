meisink single tone at 2.14 GHz for the model's compression fit
.include header.spice
.include cells.spice
.include top.spice
.param pin=-30
.param vtone={sqrt(8*50*1e-3*10**(pin/10))}
* reltol 1e-5 moves the gain by 0.002 dB at -10 dBm (tt)
.option reltol=1e-4

VDD vdd 0 {vdd}
VPD pd_drive 0 0
RPD pd_drive pd 100

VTONE src 0 dc 0 sin(0 {vtone} 2.14e9)
RSRC src rfin 50
RLOAD rfout 0 50
CMIXER rfout 0 150f

XDUT rfin rfout pd vdd 0 meisink

.control
* the model bench gives the tone's level in dBm as -D level=N
alterparam pin = $level
reset

* 100 ns with the tone on, because a strong tone shifts the sinker's gate and
* the sink's gate, each settling in about 40 ns, then 50 ns, a whole period
* of the 20 MHz grid
save v(rfout)
tran 8p 150n 100n 8p
linearize v(rfout)
write transistor_tone_{$level}.raw v(rfout)
.endc
.end
