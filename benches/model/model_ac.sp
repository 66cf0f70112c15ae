meisink model small-signal runs
.include corner.spice
.include model_card.spice

VDD vdd 0 {vdd}
VPD pd_drive 0 0
RPD pd_drive pd 100

VSRC src 0 dc 0 ac 1
RSRC src rfin 50 noisy=0
RLOAD rfout 0 50 noisy=0
CMIXER rfout 0 150f

NDUT rfin rfout pd vdd 0 meisink_fitted

.control
pre_osdi meisink.osdi
op
print i(vdd)
ac lin 26 1.9e9 2.4e9
write model_ac.raw v(rfin) v(rfout) i(vsrc)
noise v(rfout) VSRC lin 26 1.9e9 2.4e9
setplot noise1
write model_noise.raw inoise_spectrum
.endc
.end
