* replica bias for M1
.subckt lna_mirror G IBN PD VSS

* one finger of M1's length, 4.3 um wide, so the ratio is about 1:37: M1's drain sits
* near 1 V against the replica's 0.75 V, and at l = 0.15 that lifts M1's current by 7%
XMR IBN IBN VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=4.3 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18

* isolation, about 4 kohm; larger slows the wake-up
XR1 IBN G VSS sky130_fd_pr__res_high_po w=1.41 l=15.96

* power-down pull-down, on the replica side to keep G clean
XMPD IBN PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends lna_mirror
