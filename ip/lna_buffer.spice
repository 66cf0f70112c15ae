* junction areas and perimeters follow the finger count with a 0.29 um diffusion:
* ad = as = int((nf+1)/2)*W/nf*0.29 and pd = ps = 2*int((nf+1)/2)*(W/nf+0.29)

.subckt lna_buffer IN OUT IBB PD VDD VSS

* gate network
* The gate takes about three quarters of D through a capacitive divider. The stage's own IM3,
* referred to RFIN, falls dB for dB with the gain ahead of it, and the divider adds
* no noise, where the 33 ohm gate resistor it replaces cost 0.1 dB of noise figure.
* Seen from D the input stays capacitive, and its series resistance, no lower than
* -5 ohm from 0.1 to 10 GHz at tt, ss_hot and ff_cold, is small beside Rdeq.
xcseries IN gate sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ about 1.2 pF
xcshunt gate VSS sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5 $ about 0.29 pF, with the gate's own 0.18 pF sets the ratio
xrdc IN gate VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kohm, the gate's dc from D

* The 10 pF output capacitor makes the follower's load capacitive below about 1 GHz, where the
* input resistance turns negative. A series resistor large enough to cancel it would cut the gain
* to about a third, so this bleed to VDD cancels it instead. With xrdc it carries the drain
* inductor's DC drop over 40 kohm, a few uA.
xrbleed gate VDD VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kohm

* follower
* The drain resistor turns the follower's current into an inverted copy at drain, which drives
* the sink through xcouple, so the sink pulls less as the follower pushes more. The follower then
* carries about a third of the output current swing, and the stage's IM3 falls by 10 dB or more.
* The IM3 is lowest for 20 to 30 ohm over the corners and rises above that, fastest at ff_hot.
xrdrain1 VDD drain VSS sky130_fd_pr__res_high_po w=5.73 l=7.3 $ eighteen in parallel, about 27 ohm, under 100 uA/um at ff_cold
xrdrain2 VDD drain VSS sky130_fd_pr__res_high_po w=5.73 l=7.3
xrdrain3 VDD drain VSS sky130_fd_pr__res_high_po w=5.73 l=7.3
xrdrain4 VDD drain VSS sky130_fd_pr__res_high_po w=5.73 l=7.3
xrdrain5 VDD drain VSS sky130_fd_pr__res_high_po w=5.73 l=7.3
xrdrain6 VDD drain VSS sky130_fd_pr__res_high_po w=5.73 l=7.3
xrdrain7 VDD drain VSS sky130_fd_pr__res_high_po w=5.73 l=7.3
xrdrain8 VDD drain VSS sky130_fd_pr__res_high_po w=5.73 l=7.3
xrdrain9 VDD drain VSS sky130_fd_pr__res_high_po w=5.73 l=7.3
xrdrain10 VDD drain VSS sky130_fd_pr__res_high_po w=5.73 l=7.3
xrdrain11 VDD drain VSS sky130_fd_pr__res_high_po w=5.73 l=7.3
xrdrain12 VDD drain VSS sky130_fd_pr__res_high_po w=5.73 l=7.3
xrdrain13 VDD drain VSS sky130_fd_pr__res_high_po w=5.73 l=7.3
xrdrain14 VDD drain VSS sky130_fd_pr__res_high_po w=5.73 l=7.3
xrdrain15 VDD drain VSS sky130_fd_pr__res_high_po w=5.73 l=7.3
xrdrain16 VDD drain VSS sky130_fd_pr__res_high_po w=5.73 l=7.3
xrdrain17 VDD drain VSS sky130_fd_pr__res_high_po w=5.73 l=7.3
xrdrain18 VDD drain VSS sky130_fd_pr__res_high_po w=5.73 l=7.3
xfollower drain gate source VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=300 nf=60 ad=43.5 as=43.5 pd=317.4 ps=317.4 $ lvt for drain headroom at ss_cold, width for gain at 0.18 pF input

* sink mirror
xdiode IBB IBB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one finger of the sink
xcgate IBB VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, keeps IBB still behind xrsinkbias
xrsinkbias IBB sinkgate VSS sky130_fd_pr__res_high_po w=0.35 l=10 $ about 11 kohm, 35 ns with xcouple
xcouple drain sinkgate sky130_fd_pr__cap_mim_m3_1 w=38 l=38 $ 3 pF, ten times the sink's gate
xsink source sinkgate VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=240 nf=40 ad=34.8 as=34.8 pd=251.6 ps=251.6 $ 1:40, short for gm from the coupled drive

* power-down
xpdswitch IBB PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, IBB stops with PD

* output coupling
xcout source OUT sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 10 pF

* estimated wire loads
cw_source source VSS 20f
cw_drain drain VSS 20f
cw_out OUT VSS 20f

.ends lna_buffer
