meisink noise figure in band
.include ../ip/meisink.spice
.param vdd=1.8

VDD vdd 0 {vdd}
VPD pd_drive 0 0
RPD pd_drive pd 100

* noiseless source and load: the source noise at 290 K is added in the post script,
* because a temperature expression on the resistor breaks its value in ngspice
VSRC src 0 dc 0 ac 1
RSRC src rfin 50 noisy=0
RLOAD rfout 0 50 noisy=0
CMIXER rfout 0 150f

XDUT rfin rfout pd vdd 0 meisink

.control
noise v(rfout) VSRC lin 26 1.9e9 2.4e9
setplot noise1
write noise.raw inoise_spectrum
.endc
.end
