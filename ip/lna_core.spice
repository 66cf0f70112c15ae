* drawn core: cascode, sinker and replica mirror

.subckt lna_core G GM1 S D IBN IBP VCP PG PGM PD VDD VSS
XCASCODE G GM1 S X D PD VDD VSS lna_cascode
* PX and DX are nets of this level, so a bench reads them under one name from
* the schematic and from the extraction
XSINKER G X IBP VCP PG PGM PX DX VDD VSS lna_sinker
XMIRROR G IBN PD VSS lna_mirror
.ends lna_core
