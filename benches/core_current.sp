lna_core drain current, ideal bias
.include ../ip/ind_q10.spice
.param vdd=1.8

* supply ramp from zero, read at the end of the transient
VDD vdd 0 pwl(0 0 1u {vdd})
VPD pd 0 0
IBN vdd ibn 210u

* sinker's bias off, so that Ld carries M1's current alone
VVCP vcp 0 0
VIBP ibp vdd 0

* gate resistances of the level above, and the inductors
RGATE_M1 g gm1 4.6
RGATE_MP pg pgm 2.7
XLD vdd d ind_q10 l=8n
XLS s 0 ind_q10 l=0.85n

XDUT g gm1 s d ibn ibp vcp pg pgm pd vdd 0 lna_core

.control
save l.xld.l1#branch
tran 5n 4u uic
meas tran core_a find l.xld.l1#branch at=4u
let core_ma = core_a*1e3
print core_ma
.endc
.end
