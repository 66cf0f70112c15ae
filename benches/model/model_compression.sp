meisink model compression across the band
.include corner.spice
.include model_card.spice
.param fc=2.14e9
.param pin=-24
.param vtone={sqrt(8*50*1e-3*10**(pin/10))}
.option reltol=1e-5

VDD vdd 0 {vdd}
VPD pd_drive 0 0
RPD pd_drive pd 100

VTONE src 0 dc 0 sin(0 {vtone} {fc})
RSRC src rfin 50
RLOAD rfout 0 50
CMIXER rfout 0 150f

NDUT rfin rfout pd vdd 0 meisink_fitted

.control
pre_osdi meisink.osdi
save v(rfout)
let index = 0
foreach frequency 1.9e9 2.0e9 2.1e9 2.14e9 2.2e9 2.3e9 2.4e9
  alterparam fc = $frequency
  foreach level -24 -22 -20 -18 -16 -14 -12 -10 -8 -6 -4 -2 0 2 4 6
    alterparam pin = $level
    reset
    * 20 ns to settle, then 50 ns, a whole period of the 20 MHz grid
    tran 8p 70n 20n 8p
    linearize v(rfout)
    write model_tone_{$&index}_{$level}.raw v(rfout)
  end
  let index = index + 1
end
.endc
.end
