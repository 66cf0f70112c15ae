meisink model example: gain and two-tone IIP3 at 2.14 GHz
* the card sets the corner, and VDD only moves the PD threshold (half of VDD) and the supply current
.include meisink_tt.model.spice
.param pin=-30
.param vtone={sqrt(8*50*1e-3*10**(pin/10))}

* reltol is tightened because the IM3 products lie about 65 dB under the tones,
* where the default moves the IIP3 by 0.3 dB
.option reltol=1e-5

VDD vdd 0 1.8
VPD pd_drive 0 0
RPD pd_drive pd 100

* two tones of pin dBm each, available from 50 ohm
VTONE1 src 0 dc 0 ac 1 sin(0 {vtone} 2.135e9)
VTONE2 src2 src dc 0 sin(0 {vtone} 2.145e9)
RSRC src2 rfin 50
RLOAD rfout 0 50
CMIXER rfout 0 150f

NDUT rfin rfout pd vdd 0 meisink_fitted

.control
set num_threads=1
pre_osdi meisink.osdi

* transducer gain from the 1 V ac source behind 50 ohm
ac lin 26 1.9e9 2.4e9
meas ac out_db find vdb(rfout) at=2.14e9
let gain_db = out_db + 20*log10(2)
print gain_db

* 20 ns to settle, then 200 ns, a whole period of the 5 MHz grid, at the 4 ps
* step that the IIP3 needs
tran 4p 220n 20n 4p
linearize v(rfout)
let last = length(time) - 2
let t = time[0,last]
let out = v(rfout)[0,last]

* tone and IM3 amplitudes, one DFT bin each
let tones = vector(4)
let tones[0] = 2.135e9
let tones[1] = 2.145e9
let tones[2] = 2.125e9
let tones[3] = 2.155e9
let peak = vector(4)
let k = 0
while k < 4
  let phase = 2*pi*tones[k]*t
  let peak[k] = 2*sqrt(mean(out*cos(phase))^2 + mean(out*sin(phase))^2)
  let k = k + 1
end

let pin_dbm = 10*log10(@vtone2[sin][1]^2/(8*50)/1e-3)
let iip3_dbm = pin_dbm + 10*log10(min(peak[0], peak[1])/max(peak[2], peak[3]))
print pin_dbm iip3_dbm
.endc
.end
