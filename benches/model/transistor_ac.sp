meisink small-signal runs for the model fit
.include header.spice
.include cells.spice
.include top.spice

VDD vdd 0 {vdd}
VPD pd_drive 0 0
RPD pd_drive pd 100

* noiseless source and load, as in the noise bench
VSRC src 0 dc 0 ac 1
RSRC src rfin 50 noisy=0
RLOAD rfout 0 50 noisy=0
CMIXER rfout 0 150f
IOUT 0 rfout dc 0 ac 0

XDUT rfin rfout pd vdd 0 meisink

.control
ac lin 26 1.9e9 2.4e9
write transistor_ac.raw v(rfin) v(xdut.d) v(rfout) i(vsrc)
noise v(rfout) VSRC lin 26 1.9e9 2.4e9
setplot noise1
write transistor_noise.raw inoise_spectrum

* output impedance, with the input terminated
alter @vsrc[acmag] = 0
alter @iout[acmag] = 1
ac lin 26 1.9e9 2.4e9
write transistor_zout.raw v(rfout)
.endc
.end
