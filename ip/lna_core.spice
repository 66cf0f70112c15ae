* drawn core: cascode, sinker and replica mirror

.subckt lna_core G GM1 S D IBN IBP VCP PG PGM PD VDD VSS
XCASCODE G GM1 S X D PD VDD VSS lna_cascode
XSINKER G X IBP VCP PG PGM VDD VSS lna_sinker
XMIRROR G IBN PD VSS lna_mirror
.ends lna_core
