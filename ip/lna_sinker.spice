* folded pmos imd sinker
.subckt lna_sinker G X IBP PBIAS PG PGM VDD VSS

* sinker, 80 x 5 um in moderate inversion: positive third-order term, gate about 0.38 pF
XMP X PGM VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=400 nf=80 ad=58 as=58 pd=423.2 ps=423.2

* bias device, 80:6 fingers
* its drain (IBP) is held near X by the clamp in lna_bias rather than at its own vsg,
* because at l = 0.15 the sinker's current follows its source-drain voltage
XMD IBP PBIAS VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=30 nf=6 ad=4.35 as=4.35 pd=31.74 ps=31.74

* coupling from G, 3 pF, large against the sinker's gate
XCC G CN sky130_fd_pr__cap_mim_m3_1 w=38 l=38

* gate series, about 15 ohm: a larger one costs more swing and noise than its lag gains in phase
* seven 5.73 um segments, the widest the kit allows
XRPH1 CN PG VSS sky130_fd_pr__res_high_po w=5.73 l=0.53
XRPH2 CN PG VSS sky130_fd_pr__res_high_po w=5.73 l=0.53
XRPH3 CN PG VSS sky130_fd_pr__res_high_po w=5.73 l=0.53
XRPH4 CN PG VSS sky130_fd_pr__res_high_po w=5.73 l=0.53
XRPH5 CN PG VSS sky130_fd_pr__res_high_po w=5.73 l=0.53
XRPH6 CN PG VSS sky130_fd_pr__res_high_po w=5.73 l=0.53
XRPH7 CN PG VSS sky130_fd_pr__res_high_po w=5.73 l=0.53

* gate bias, about 18 kohm: Rb (Cc + Cgp) near 60 ns
* the bias loop alone is 5 to 8 kohm and reactive at the tone spacing, which behind
* 6 kohm split the lower and upper IM3 products by 23 degrees at ff_cold
XRB PBIAS CN VSS sky130_fd_pr__res_high_po w=0.69 l=36.35

.ends lna_sinker
