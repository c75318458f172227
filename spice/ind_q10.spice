.subckt ind_q10 A B l=1n
* series loss sets Q = 10 at 2.44 GHz
L1 A N1 {l}
R1 N1 B {2*3.14159265*2.44e9*l/10}
.ends ind_q10
