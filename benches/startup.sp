meisink reference start-up from two supply ramps
.include ../ip/meisink.spice
.param vdd=1.8

* every node starts at zero (uic); one copy ramps in 1 us, the other in 100 us
VDDFAST vdd_fast 0 pwl(0 0 1u {vdd})
VDDSLOW vdd_slow 0 pwl(0 0 100u {vdd})
VPD pd_drive 0 0
RPD pd_drive pd 100

VSRCFAST src_fast 0 0
RSRCFAST src_fast rfin_fast 50
RLOADFAST rfout_fast 0 50
CMIXERFAST rfout_fast 0 150f
XFAST rfin_fast rfout_fast pd vdd_fast 0 meisink

VSRCSLOW src_slow 0 0
RSRCSLOW src_slow rfin_slow 50
RLOADSLOW rfout_slow 0 50
CMIXERSLOW rfout_slow 0 150f
XSLOW rfin_slow rfout_slow pd vdd_slow 0 meisink

.control
save v(vdd_fast) v(vdd_slow) @m.xfast.xbias.xmref.msky130_fd_pr__nfet_01v8[id] @m.xslow.xbias.xmref.msky130_fd_pr__nfet_01v8[id]
tran 10n 110u 0 50n uic
meas tran iref_fast_a avg @m.xfast.xbias.xmref.msky130_fd_pr__nfet_01v8[id] from=105u to=110u
meas tran iref_slow_a avg @m.xslow.xbias.xmref.msky130_fd_pr__nfet_01v8[id] from=105u to=110u
let iref_fast_ua = abs(iref_fast_a)*1e6
let iref_slow_ua = abs(iref_slow_a)*1e6
let iref_ua = min(iref_fast_ua, iref_slow_ua)
print iref_fast_ua iref_slow_ua iref_ua

* for the datasheet's start-up plot
write startup.raw v(vdd_fast) v(vdd_slow) @m.xfast.xbias.xmref.msky130_fd_pr__nfet_01v8[id] @m.xslow.xbias.xmref.msky130_fd_pr__nfet_01v8[id]
.endc
.end
