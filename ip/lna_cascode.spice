* inductively degenerated cascode
.subckt lna_cascode G GM1 S X D PD VDD VSS

* junction areas: ad = as = int((nf+1)/2) * w/nf * 0.29, pd = ps = 2 * int((nf+1)/2) * (w/nf + 0.29)

* input device, 40 x 4 um at about 9 mA: gm for noise, overdrive for linearity
XM1 X GM1 S VSS sky130_fd_pr__nfet_01v8 l=0.15 w=160 nf=40 ad=23.2 as=23.2 pd=171.6 ps=171.6

* cascode, 80 x 3 um: twice the width lowers the swing on X, which the sinker sees
XM2 D CG X VSS sky130_fd_pr__nfet_01v8 l=0.15 w=240 nf=80 ad=34.8 as=34.8 pd=263.2 ps=263.2

* gate-source extension, sets the input Q and the match
XCEX G S sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* drain de-Q, about 110 ohm across Ld: holds S21 near 14 dB for the buffer
* Rdeq returns through Cdq, not to VDD, so Ld carries all of the cascode's dc current
* and the benches can read the sinker's current as I(Ls) - I(Ld) outside the core.
XRDEQ D DQ VSS sky130_fd_pr__res_high_po w=5.73 l=0.8
XCDQ DQ VSS sky130_fd_pr__cap_mim_m3_1 w=49 l=49

* cascode gate: on to VDD, off to VSS
XMCGP CG PD VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMCGN CG PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* rf ground for the cascode gate up to 10 GHz
XCDEC CG VSS sky130_fd_pr__cap_mim_m3_1 w=49 l=49

.ends lna_cascode
