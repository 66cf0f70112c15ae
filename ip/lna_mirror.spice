* replica bias for M1
.subckt lna_mirror G IBN PD VSS

* one 4 um finger of M1, so the ratio is 1:40
XMR IBN IBN VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* isolation, about 4 kohm; larger slows the wake-up
XR1 IBN G VSS sky130_fd_pr__res_high_po w=1.41 l=15.96

* power-down pull-down, on the replica side to keep G clean
XMPD IBN PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends lna_mirror
