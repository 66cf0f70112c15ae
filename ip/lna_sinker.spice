* folded pmos imd sinker
.subckt lna_sinker G X IBP PG PGM PDB VDD VSS

* sinker, 80 x 5 um in moderate inversion: positive third-order term, gate about 0.38 pF
XMP X PGM VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=400 nf=80 ad=58 as=58 pd=423.2 ps=423.2

* bias diode, 1:8
XMD IBP IBP VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=50 nf=10 ad=7.25 as=7.25 pd=58 ps=58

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

* gate bias, about 6 kohm: Rb (Cc + Cgp) near 20 ns
XRB IBP CN VSS sky130_fd_pr__res_high_po w=1.41 l=25.13

* power-down pull-up
XMPU IBP PDB VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends lna_sinker
