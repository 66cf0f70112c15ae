* folded pmos imd sinker with its cascode
.subckt lna_sinker G X IBP VCP PG PGM PX DX VDD VSS

* sinker, 80 x 5 um in moderate inversion: positive third-order term, gate about 0.38 pF
XMP PX PGM VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=400 nf=80 ad=58 as=58 pd=423.2 ps=423.2

* cascode, a quarter of mp: holds mp's drain still against the swing on X
XMPC X VCP PX VDD sky130_fd_pr__pfet_01v8 l=0.15 w=100 nf=20 ad=14.5 as=14.5 pd=105.8 ps=105.8

* about 140 fF on PX besides the drawn core's 72 fF of wiring: its pole with mpc's gm lags
* the sinker's IM3 toward M1's, which ff_cold needs and ss_hot does not. the worst corner at
* D is best near this size; mpc's noise grows with the lag
XCPX PX VDD sky130_fd_pr__cap_mim_m3_1 w=24.15 l=2.75

* bias device 80:8 with its own cascode, 20:2, so its drain copies PX
XMD DX IBP VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=40 nf=8 ad=5.8 as=5.8 pd=42.32 ps=42.32
XMDC IBP VCP DX VDD sky130_fd_pr__pfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* rf ground for the cascode gates
XCVCP VCP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* coupling from G, 3 pF, large against the sinker's gate
* no series resistor: the cascode's node already lags the sinker's current, and a
* resistor there was the largest noise source after M1
XCC G PG sky130_fd_pr__cap_mim_m3_1 w=38 l=38

* gate bias, about 12 kohm: Rb (Cc + Cgp) near 40 ns, so the sinker's gate, which G's
* rise pushes above VDD on every wake, is back within 1% of its current in 0.9 us at ss_cold
XRB IBP PG VSS sky130_fd_pr__res_high_po w=0.69 l=24.2

.ends lna_sinker
