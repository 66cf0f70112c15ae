meisink model two-tone across the band
.include corner.spice
.include model_card.spice
.param fc=2.14e9
.param pin=-30
.param vtone={sqrt(8*50*1e-3*10**(pin/10))}
.option reltol=1e-5
* a 4 ps step, because at 8 ps the integration error moves the IIP3 of the
* model by up to 0.3 dB

VDD vdd 0 {vdd}
VPD pd_drive 0 0
RPD pd_drive pd 100

* tones 5 MHz either side of fc
VTONE1 src 0 dc 0 sin(0 {vtone} {fc-5e6})
VTONE2 src2 src dc 0 sin(0 {vtone} {fc+5e6})
RSRC src2 rfin 50
RLOAD rfout 0 50
CMIXER rfout 0 150f

NDUT rfin rfout pd vdd 0 meisink_fitted

.control
pre_osdi meisink.osdi
save v(rfout)
let index = 0
foreach frequency 1.9e9 2.0e9 2.1e9 2.14e9 2.2e9 2.3e9 2.4e9
  alterparam fc = $frequency
  foreach level -30 -25
    alterparam pin = $level
    reset
    tran 4p 220n 20n 4p
    linearize v(rfout)
    write model_twotone_{$&index}_{$level}.raw v(rfout)
  end
  let index = index + 1
end
.endc
.end
