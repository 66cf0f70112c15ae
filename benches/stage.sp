meisink output stage alone, two-tone at 2.14 GHz referred to RFIN
.include ../ip/meisink.spice
.param vdd=1.8
.param pin=-30
.param vtone={sqrt(8*50*1e-3*10**(pin/10))}
.param idrain=0
.param drive1=0
.param drive2=0
.option reltol=1e-5 vntol=1e-8 abstol=1e-14

VDD vdd 0 {vdd}
VPD pd_drive 0 0
RPD pd_drive pd 100

* whole amplifier for the bias and gain of D
VSRC src 0 dc 0 ac 1
RSRC src rfin 50
RLOAD rfout 0 50
CMIXER rfout 0 150f
XDUT rfin rfout pd vdd 0 meisink

* drain model, a norton drive into the parts that load D: meisink's Ld and
* lna_cascode's de-Q branch, which must change with them. Left out are the
* cascode's drain junction, overlap and output resistance and the drawn core's
* wiring on D, about a tenth of the capacitance at D
IDRIVE1 drain 0 dc {idrain} ac 1 sin({idrain} {drive1*vtone} 2.135e9)
IDRIVE2 drain 0 dc 0 sin(0 {drive2*vtone} 2.145e9)
XLD vdd drain ind_q10 l=8n
XRDEQ drain deq 0 sky130_fd_pr__res_high_po w=5.73 l=0.8
XCDQ deq 0 sky130_fd_pr__cap_mim_m3_1 w=49 l=49
CW_DRAIN drain 0 20f

* output stage with its own bias
XBIAS pd pdb ibn ibp vcp ibb vdd 0 lna_bias
XBUFFER drain stage ibb pd vdd 0 lna_buffer
RIBN ibn vdd 1k
RIBP ibp vdd 1k
RSTAGE stage 0 50
CSTAGE stage 0 150f

.control
op
let core_a = l.xdut.xld.l1#branch
let drain_v = v(xdut.d)
let core_ma = core_a*1e3
print core_ma drain_v
alterparam idrain = $&core_a
reset
op
let stage_drain_v = v(drain)
print stage_drain_v

* tone currents that give the stage's drain the amplitude of D, with gain_d_db
* taken from the source's open-circuit voltage, as vtone is
ac lin 3 2.135e9 2.145e9
let gain_d = abs(v(xdut.d))
let drive = gain_d/abs(v(drain))
let gain_d_db = db(gain_d[1])
let drive1 = drive[0]
let drive2 = drive[2]
print gain_d_db
alterparam drive1 = $&drive1
alterparam drive2 = $&drive2

* the ladder starts at -30/-35 dBm, because at -25 dBm the stage's fifth order
* left the 3:1 slope at every corner (whole run of revision 07604a9)
foreach level -30 -35 -40
  if $level < -35
    shell PYTHONPATH=$ROOT python3 -m meisink needs --dir . --f1 2.135e9 --f2 2.145e9 --load 50 --level {$level} --write stage_needs_{$level}.raw stage_-30.raw -30 stage_-35.raw -35 stage_-40.raw -40
    load stage_needs_{$level}.raw
    if needed = 0
      break
    end
  end
  alterparam pin = $level
  reset
  save v(stage)
  tran 8p 300n 100n 8p
  linearize v(stage)
  write stage_{$level}.raw v(stage)
end
.endc
.end
