* junction areas and perimeters follow the finger count with a 0.29 um diffusion:
* ad = as = int((nf+1)/2)*W/nf*0.29 and pd = ps = 2*int((nf+1)/2)*(W/nf+0.29)

.subckt lna_buffer IN OUT IBB PD VDD VSS

* gate network
xrgate1 IN gate VSS sky130_fd_pr__res_high_po w=5.73 l=1 $ four in parallel, about 33 ohm: stability with the drain tank, less noise than 65 ohm
xrgate2 IN gate VSS sky130_fd_pr__res_high_po w=5.73 l=1
xrgate3 IN gate VSS sky130_fd_pr__res_high_po w=5.73 l=1
xrgate4 IN gate VSS sky130_fd_pr__res_high_po w=5.73 l=1

* The 10 pF output capacitor makes the follower's load capacitive below about 1 GHz, where the
* input resistance turns negative. A series resistor large enough to cancel it would cut the gain
* to about a third, so this bleed to VDD cancels it instead. It carries only the drain inductor's
* DC drop over 20 kohm, a few uA.
xrbleed gate VDD VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kohm

* follower
xfollower VDD gate source VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=300 nf=60 ad=43.5 as=43.5 pd=317.4 ps=317.4 $ lvt for sink headroom at ss_cold, width for gain at 0.18 pF input

* sink mirror
xdiode IBB IBB VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one finger of the sink
xcgate IBB VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, holds the sink gate against its cgd
xsink source IBB VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=240 nf=40 ad=34.8 as=34.8 pd=251.6 ps=251.6 $ 1:40, l=0.5 for mirror accuracy

* power-down
xpdswitch IBB PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, IBB stops with PD

* output coupling
xcout source OUT sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 10 pF

* estimated wire loads
cw_source source VSS 20f
cw_out OUT VSS 20f

.ends lna_buffer
