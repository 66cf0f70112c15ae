meas two-tone case
* cubic y = 10 x - 133.33 x^3 (IIP3 0 dBm), x the matched-port voltage
* each tone is 0.01 V peak, -30 dBm available from 50 ohm
.param tone=0.01

v1 x1 0 sin(0 {tone} 2.135g)
v2 x x1 sin(0 {tone} 2.145g)
b1 rfout 0 v = 10*v(x) - 133.33*v(x)*v(x)*v(x)
rl rfout 0 50

.options reltol=1e-6

.control
* 200 ns window after 200 ns, 4096 steps
tran 48.828125p 400n 200n 10p
linearize v(rfout)
write meas_two_tone.raw
.endc
.end
