.subckt ind_q10 A B l=1n q=10
* series loss sets Q at 2.44 GHz
L1 A N1 {l}
R1 N1 B {2*3.14159265*2.44e9*l/q}
.ends ind_q10
