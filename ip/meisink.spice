* meisink: 1.9 to 2.4 GHz cascode lna with a folded pmos imd sinker
.include lna_cascode.spice
.include lna_sinker.spice
.include lna_mirror.spice
.include lna_core.spice
.include lna_bias.spice
.include lna_buffer.spice
.include ind_q10.spice

.subckt meisink RFIN RFOUT PD VDD VSS

* input coupling, 4 pF at most for the wake-up
XCIN RFIN LGIN sky130_fd_pr__cap_mim_m3_1 w=44 l=44

* lumped inductors, off the drawn core
XLG LGIN G ind_q10 l=6.2n
XLS S VSS ind_q10 l=0.85n
XLD VDD D ind_q10 l=8n

XCORE G S D IBN IBP PD PDB VDD VSS lna_core
XBIAS PD PDB IBN IBP IBB VDD VSS lna_bias
XBUFFER D RFOUT IBB PD VDD VSS lna_buffer

* estimated wire loads
CW_LGIN LGIN VSS 20f
CW_D D VSS 20f
.ends meisink
