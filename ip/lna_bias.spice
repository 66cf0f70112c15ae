.subckt lna_bias PD PDB IBN IBP VCP IBB VDD VSS

* junction areas from the finger count, with a 0.29 um diffusion:
* ad = as = int((nf+1)/2)*w/nf*0.29, pd = ps = 2*int((nf+1)/2)*(w/nf+0.29)

* beta multiplier
* the nmos pair sits near weak inversion, which keeps the loop gain of the
* multiplier low enough for the reference to settle in a few tens of ns
xmref ngate ngate VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74 $ five 5 uA fingers
xmdegen pgate ngate degen VSS sky130_fd_pr__nfet_01v8 w=160 l=1 nf=20 ad=23.2 as=23.2 pd=165.8 ps=165.8 $ four times xmref
xrref degen VSS VSS sky130_fd_pr__res_high_po w=2.85 l=18.01 $ about 2.2 kohm, wide for matching
xmpref1 ngate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=17.5 l=2.5 nf=2 ad=2.537 as=2.537 pd=18.08 ps=18.08 $ length trades matching against wake
xmpref2 pgate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=17.5 l=2.5 nf=2 ad=2.537 as=2.537 pd=18.08 ps=18.08 $ same as xmpref1

* ibn mirror
xmtap ncopy pgate VDD VDD sky130_fd_pr__pfet_01v8 w=8.75 l=2.5 nf=1 ad=2.537 as=2.537 pd=18.08 ps=18.08 $ one xmpref2 finger
xmncopy ncopy ncopy VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ strong inversion for matching
xmsink pibn ncopy VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice xmncopy
xmpibn pibn pibn VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=2 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ about 24 uA
xmibn IBN pibn VDD VDD sky130_fd_pr__pfet_01v8 w=232 l=2 nf=29 ad=33.64 as=33.64 pd=240.4 ps=240.4 $ 29 fingers against 3

* ibp units, six: with Cpx's lag on PX, four left the sinker short of current at ss_hot
* each unit pair sinks about 5 uA at tt, so IBP is set by the number of pairs
* the unit is 9 um wide against the 8 um fingers of xmref because its cascode
* holds the drain near 0.2 V, where it conducts about 11% less
xmibp1 ibpunit1 ngate VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=1 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ unit
xmibpcas1 IBP ncopy ibpunit1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt to leave the unit saturated
xmibp2 ibpunit2 ngate VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=1 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ unit
xmibpcas2 IBP ncopy ibpunit2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt to leave the unit saturated
xmibp3 ibpunit3 ngate VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=1 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ unit
xmibpcas3 IBP ncopy ibpunit3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt to leave the unit saturated
xmibp4 ibpunit4 ngate VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=1 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ unit
xmibpcas4 IBP ncopy ibpunit4 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt to leave the unit saturated
xmibp5 ibpunit5 ngate VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=1 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ unit
xmibpcas5 IBP ncopy ibpunit5 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt to leave the unit saturated
xmibp6 ibpunit6 ngate VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=1 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ unit
xmibpcas6 IBP ncopy ibpunit6 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt to leave the unit saturated

* sinker cascode gate
* VCP is one drop below VDD less the vsg of a diode at mpc's current density, so mp
* and the sinker's bias device keep that drop across them. the drop comes from the
* vgs/r leg's current, which holds it at 0.38 to 0.42 V over the corners where the
* reference's own current would spread it from 0.21 to 0.33 V.
xmvcpen vcpsw PD VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, no current with PD high
xrvcp vcpsw vcptop VSS sky130_fd_pr__res_high_po w=0.35 l=41 $ the drop, about 40 kohm
xmvcpdiode vcptop VCP VCP VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mpc's density at 1 uA
xmvcpunit VCP ngate VSS VSS sky130_fd_pr__nfet_01v8 w=1.8 l=1 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ a fifth of an ibp unit
xmvcpcopy vcpmirror pibb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ half of xmpibb, about 8 uA
xmvcpmirror vcpmirror vcpmirror VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmvcpsink vcptop vcpmirror VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmoffvcpmirror vcpmirror PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xmoffvcp VCP PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xmoffibp IBP PDB VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch

* vgs over r leg
* xmvgs takes its bias from the reference, so the leg has no zero-current
* state of its own and restarts with the reference
* xmvgsbias gets its headroom from the leg below it, not from its own size: its saturation
* voltage follows the reference's gate drive, so a wider device would only carry more current.
xmvgsbias drive pgate VDD VDD sky130_fd_pr__pfet_01v8 w=4.4 l=2.5 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ about 5 uA
xmvgs drive vgs VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt and wide, a low drop under xmvgsbias at 1.7 V
xmfollow pibb drive vgs VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ lvt and wide, saturated at 0.1 V
xcdrive drive VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 0.2 pF, damps the leg's loop, which rang near 250 MHz at ss_cold
xrvgs1 vgs vgsmid VSS sky130_fd_pr__res_high_po w=1.41 l=74.7 $ 17.5 kohm each, about 15 uA in the leg
xrvgs2 vgsmid VSS VSS sky130_fd_pr__res_high_po w=1.41 l=74.7 $ sets the leg current
xmpibb pibb pibb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74 $ lvt, short and lightly run for headroom over xmfollow
xmibb IBB pibb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=400 l=1 nf=50 ad=58 as=58 pd=414.5 ps=414.5 $ ten times xmpibb

* start-up
* the rising PDB edge is coupled into start through xcstart, so the kick
* begins with the PD falling edge instead of waiting for the weak pull-up
* xmkickibn is kept weak on purpose because a stronger kick pulls pibn below
* its operating point and lengthens the IBN settling tail
xcstart start PDB sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ about 75 fF
xmpullup start PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 uA at most when running
xmsense start ngate VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ ends the kick as ngate rises
xmkickref pgate start VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ moderate kick
xmkickibn pibn start VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak kick
xmstartoff start PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch

* power-down clamps
xmoffngate ngate PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xmoffncopy ncopy PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xmoffdrive drive PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xmoffpgate pgate PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xmoffpibn pibn PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xmoffpibb pibb PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch

* pd inverter
xminvp PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long to cut leakage with PD at VDD
xminvn PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum

* estimated wire load
cw_ibn IBN VSS 20f
cw_ibp IBP VSS 20f
cw_vcp VCP VSS 20f
cw_ibb IBB VSS 20f
cw_pdb PDB VSS 20f

.ends lna_bias
