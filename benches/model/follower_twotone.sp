lna_buffer two-tone alone for the model fit
.include header.spice
.include cells.spice
.include follower_drive.spice
.param level=0
.param vtone={vtone_lo*10**(level/20)}
.option reltol=1e-5 vntol=1e-8 abstol=1e-14

VDD vdd 0 {vdd}
VPD pd 0 0

* tones on the drain's bias through the tank's order of resistance
VTONE1 drive 0 dc {drain_v} sin({drain_v} {vtone} 2.135e9)
VTONE2 drive2 drive dc 0 sin(0 {vtone} 2.145e9)
RDRIVE drive2 in 200
RLOAD out 0 50
CMIXER out 0 150f

XBIAS pd pdb ibn ibp vcp ibb vdd 0 lna_bias
XBUFFER in out ibb pd vdd 0 lna_buffer
* the core's bias ports, which the follower does not use
RIBN ibn vdd 1k
RIBP ibp vdd 1k

.control
save v(in) v(out)
tran 4p 300n 100n 4p
linearize v(in) v(out)
write follower_lo.raw v(in) v(out)

alterparam level = 5
reset
tran 4p 300n 100n 4p
linearize v(in) v(out)
write follower_hi.raw v(in) v(out)
.endc
.end
