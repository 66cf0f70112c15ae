meisink model with known parameters
.model lna meisink rin=50 lin=6n cin=0.9p gm=60m c3=0 tc3=0 rd=300 ld=8n cd=0.6p
+ af=0.85 b3=0 tb3=0 vclip=5 rout=20 cout=10p en2=0 in2=0 ion=15m ipd=1u tau=80n
.param pin=-30
.param vtone={sqrt(8*50*1e-3*10**(pin/10))}
.option reltol=1e-5

VDD vdd 0 1.8
VPD pd 0 0
VSRC src 0 dc 0 ac 1
VTONE1 src1 src dc 0 sin(0 {vtone} 2.135e9)
VTONE2 src2 src1 dc 0 sin(0 {vtone} 2.145e9)
RSRC src2 rfin 50 noisy=0
RLOAD rfout 0 50 noisy=0
CMIXER rfout 0 150f

NDUT rfin rfout pd vdd 0 lna

.control
pre_osdi meisink.osdi
op
print i(vdd)
ac lin 6 1.9e9 2.4e9
write model_ac.raw v(rfout) v(rfin) i(vsrc)
noise v(rfout) VSRC lin 6 1.9e9 2.4e9
setplot noise1
write model_noise.raw inoise_spectrum
setplot const
tran 4p 220n 20n 4p
linearize v(rfout)
write model_twotone.raw v(rfout)
.endc
.end
