* meisink: 1.9 to 2.4 GHz cascode lna with a folded pmos imd sinker
* lna_core's cascode, sinker and mirror come with the cell's own files (or its
* extraction), so they are not included here: a second copy would be ignored
.include lna_core.spice
.include lna_bias.spice
.include lna_buffer.spice
.include ind_q10.spice

.subckt meisink RFIN RFOUT PD VDD VSS

* input coupling, 4 pF at most for the wake-up
XCIN RFIN LGIN sky130_fd_pr__cap_mim_m3_1 w=44 l=44

* lumped inductors, off the drawn core
XLG LGIN G ind_q10 l=6.0n $ centres S11 on the band with the drawn core's capacitance on G and PG
XLS S VSS ind_q10 l=0.85n
XLD VDD D ind_q10 l=8n

XCORE G GM1 S D IBN IBP VCP PG PGM PD VDD VSS lna_core

* estimated gate resistance of the drawn fingers, which neither the kit's models nor a
* capacitance-only extraction carry: poly 48 ohm/sq distributed over fingers contacted at
* both ends, w/(12 l nf), plus one 152 ohm licon at each finger end in parallel
* m1, 40 x 4 um: 2.7 + 1.9 ohm
RGATE_M1 G GM1 4.6
* mp, 80 x 5 um: 1.7 + 1.0 ohm
RGATE_MP PG PGM 2.7
XBIAS PD PDB IBN IBP VCP IBB VDD VSS lna_bias
XBUFFER D RFOUT IBB PD VDD VSS lna_buffer

* estimated wire loads
CW_LGIN LGIN VSS 20f
CW_D D VSS 20f
.ends meisink
