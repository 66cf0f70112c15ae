* drawn core: cascode, sinker and replica mirror

.subckt lna_core G S D IBN IBP PD PDB VDD VSS
XCASCODE G S X D PD VDD VSS lna_cascode
XSINKER G X IBP PDB VDD VSS lna_sinker
XMIRROR G IBN PD VSS lna_mirror
.ends lna_core
