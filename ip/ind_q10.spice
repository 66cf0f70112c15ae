* lumped inductor, series loss for Q = 10 at 2.14 GHz
.subckt ind_q10 A B l=1n
L1 A M {l}
R1 M B {2*3.14159265*2.14e9*l/10}
.ends ind_q10
