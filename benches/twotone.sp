meisink two-tone intermodulation at 2.14 GHz
.include ../ip/meisink.spice
.param vdd=1.8
.param pin=-30
.param vtone={sqrt(8*50*1e-3*10**(pin/10))}
* this bench judges the IIP3 at RFOUT of every mismatch sample, so it records
* RFOUT alone; the core's intercept at D, whose IM3 sits 90 dB or more under the
* tones and needs a 4 ps step, is the model bench's transistor two-tone at each
* corner. At RFOUT a fixed 8 ps step with tight vntol and abstol put the record's
* floor 29 to 40 dB under the IM3 at -30 dBm in the 20 samples at tt; the
* measurement checks that margin in every record and walks down the ladder where
* it falls short. A tighter reltol makes the steps uneven, and linearize then
* interpolates between them
.option reltol=1e-5 vntol=1e-8 abstol=1e-14

VDD vdd 0 {vdd}
VPD pd_drive 0 0
RPD pd_drive pd 100

* tones 5 MHz either side of 2.14 GHz, each at pin dBm available
VTONE1 src 0 dc 0 sin(0 {vtone} 2.135e9)
VTONE2 src2 src dc 0 sin(0 {vtone} 2.145e9)
RSRC src2 rfin 50
RLOAD rfout 0 50
CMIXER rfout 0 150f

XDUT rfin rfout pd vdd 0 meisink

.control
op
let core_ma = @l.xdut.xld.l1[i]*1e3
let sinker_ua = (@l.xdut.xls.l1[i] - @l.xdut.xld.l1[i])*1e6
print core_ma sinker_ua

* the ladder of levels, -30/-25 dBm first; a level below runs only when the
* measurement reports that a pair above failed its slope or floor check, and
* $ROOT, which signoff fills in, lets ngspice call it from the run folder
foreach level -30 -25 -35 -40
  if $level < -30
    shell PYTHONPATH=$ROOT python3 -m meisink needs --dir . --f1 2.135e9 --f2 2.145e9 --load 50 --level {$level} --write twotone_needs_{$level}.raw twotone_-30.raw -30 twotone_-25.raw -25 twotone_-35.raw -35 twotone_-40.raw -40
    load twotone_needs_{$level}.raw
    if needed = 0
      break
    end
  end
  alterparam pin = $level
  reset
  * 100 ns with the tones on, because the sinker's gate settles with a time
  * constant near 40 ns, then exactly 200 ns at 8 ps
  save v(rfout)
  tran 8p 300n 100n 8p
  linearize v(rfout)
  write twotone_{$level}.raw v(rfout)
end
.endc
.end
