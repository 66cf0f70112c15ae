meas raw reader case
* divider (real) and RC low pass (complex), each written binary and ascii

v1 in 0 dc 0 ac 1 sin(0 1 1meg)
r1 in half 1k
r2 half 0 1k
r3 in lp 1k
c1 lp 0 1n

.control
tran 10n 2u
write meas_tran_binary.raw
ac dec 5 1k 10meg
write meas_ac_binary.raw
set filetype=ascii
write meas_ac_ascii.raw
setplot tran1
write meas_tran_ascii.raw
.endc
.end
