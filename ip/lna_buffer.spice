* junction areas and perimeters follow the finger count with a 0.29 um diffusion:
* ad = as = int((nf+1)/2)*W/nf*0.29 and pd = ps = 2*int((nf+1)/2)*(W/nf+0.29)

.subckt lna_buffer IN OUT IBB PD VDD VSS

* gate divider
* xcdivide and the follower's gate pass about 0.73 of D's swing at tt, so the stage loses
* 2.6 dB of gain and its IIP3 referred to RFIN rises by about as much. There is no series gate
* resistor, because the divider would amplify its noise at the gate.
xcdivide IN gate sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ about 0.65 pF, loads D as the old 33 ohm gate network did
xrgatebias IN gate VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kohm, holds the gate at D's dc level

* The 10 pF output capacitor makes the follower's load capacitive below about 1 GHz, where the
* input resistance turns negative. This bleed to VDD cancels it. It carries only the drain
* inductor's dc drop over 20 kohm, a few uA.
xrbleed IN VDD VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kohm

* follower
* The drain resistor turns the follower's current into an inverted copy at drain, which drives
* the sink through xcouple, so the sink pulls less as the follower pushes more and the stage's
* IM3 falls by 10 dB or more.
xrdrain1 VDD drain VSS sky130_fd_pr__res_high_po w=5.73 l=8 $ twenty-two in parallel, about 24 ohm, under 100 uA/um at ff_cold
xrdrain2 VDD drain VSS sky130_fd_pr__res_high_po w=5.73 l=8
xrdrain3 VDD drain VSS sky130_fd_pr__res_high_po w=5.73 l=8
xrdrain4 VDD drain VSS sky130_fd_pr__res_high_po w=5.73 l=8
xrdrain5 VDD drain VSS sky130_fd_pr__res_high_po w=5.73 l=8
xrdrain6 VDD drain VSS sky130_fd_pr__res_high_po w=5.73 l=8
xrdrain7 VDD drain VSS sky130_fd_pr__res_high_po w=5.73 l=8
xrdrain8 VDD drain VSS sky130_fd_pr__res_high_po w=5.73 l=8
xrdrain9 VDD drain VSS sky130_fd_pr__res_high_po w=5.73 l=8
xrdrain10 VDD drain VSS sky130_fd_pr__res_high_po w=5.73 l=8
xrdrain11 VDD drain VSS sky130_fd_pr__res_high_po w=5.73 l=8
xrdrain12 VDD drain VSS sky130_fd_pr__res_high_po w=5.73 l=8
xrdrain13 VDD drain VSS sky130_fd_pr__res_high_po w=5.73 l=8
xrdrain14 VDD drain VSS sky130_fd_pr__res_high_po w=5.73 l=8
xrdrain15 VDD drain VSS sky130_fd_pr__res_high_po w=5.73 l=8
xrdrain16 VDD drain VSS sky130_fd_pr__res_high_po w=5.73 l=8
xrdrain17 VDD drain VSS sky130_fd_pr__res_high_po w=5.73 l=8
xrdrain18 VDD drain VSS sky130_fd_pr__res_high_po w=5.73 l=8
xrdrain19 VDD drain VSS sky130_fd_pr__res_high_po w=5.73 l=8
xrdrain20 VDD drain VSS sky130_fd_pr__res_high_po w=5.73 l=8
xrdrain21 VDD drain VSS sky130_fd_pr__res_high_po w=5.73 l=8
xrdrain22 VDD drain VSS sky130_fd_pr__res_high_po w=5.73 l=8
xfollower drain gate source VSS sky130_fd_pr__nfet_01v8_lvt l=0.165 w=330 nf=60 ad=47.85 as=47.85 pd=347.4 ps=347.4 $ lvt for drain headroom at ss_cold; 0.165 um lifts the stage's IIP3 at ff_hot by 1.7 dB, where 0.18 um gave 3.2 dB for 0.026 dB more noise figure at tt

* sink mirror
xdiode IBB IBB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1:48 to the sink, the current that ss_hot needs
xcgate IBB VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, keeps IBB still behind xrsinkbias
xrsinkbias IBB sinkgate VSS sky130_fd_pr__res_high_po w=0.69 l=2 $ about 1.5 kohm, 5 ns with xcouple
xcouple drain sinkgate sky130_fd_pr__cap_mim_m3_1 w=38 l=38 $ 3 pF, ten times the sink's gate
xsink source sinkgate VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=240 nf=40 ad=34.8 as=34.8 pd=251.6 ps=251.6 $ short for gm from the coupled drive

* power-down
xpdswitch IBB PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, IBB stops with PD

* output coupling
xcout source OUT sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 10 pF

* estimated wire loads
cw_gate gate VSS 20f
cw_source source VSS 20f
cw_drain drain VSS 20f
cw_out OUT VSS 20f

.ends lna_buffer
