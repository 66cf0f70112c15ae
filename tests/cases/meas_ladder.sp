meas ladder case
* y = 10 x - 133.33 x^3 + 3e4 x^5, x the matched-port voltage: the fifth-order
* term takes the IM3 slope to 2.56 from -30 to -25 dBm and to 2.88 from -35 to -30
.param pin=-30
.param tone={sqrt(2*50*1e-3*10**(pin/10))}

v1 x1 0 sin(0 {tone} 2.135g)
v2 x x1 sin(0 {tone} 2.145g)
b1 rfout 0 v = 10*v(x) - 133.33*v(x)*v(x)*v(x) + 3e4*v(x)*v(x)*v(x)*v(x)*v(x)
rl rfout 0 50

.options reltol=1e-6

.control
* the loop of benches/twotone.sp
foreach level -30 -25 -35 -40
  if $level < -30
    shell PYTHONPATH=$ROOT python3 -m meisink needs --dir . --f1 2.135e9 --f2 2.145e9 --load 50 --level {$level} --write ladder_needs_{$level}.raw ladder_-30.raw -30 ladder_-25.raw -25 ladder_-35.raw -35 ladder_-40.raw -40
    load ladder_needs_{$level}.raw
    if needed = 0
      break
    end
  end
  alterparam pin = $level
  reset
  tran 48.828125p 400n 200n 10p
  linearize v(rfout)
  write ladder_{$level}.raw v(rfout)
end
.endc
.end
