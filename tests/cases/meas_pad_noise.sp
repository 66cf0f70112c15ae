meas 3 dB pad noise case
* matched T pad for 50 ohm, source and load resistors noiseless
.temp 27

vs src 0 dc 0 ac 1
rs src in 50 noisy=0
ra in mid 8.549868
rb mid 0 141.92616
rc mid out 8.549868
rl out 0 50 noisy=0

.control
noise v(out) vs lin 11 1.9e9 2.4e9
setplot noise1
write meas_pad_noise.raw
.endc
.end
