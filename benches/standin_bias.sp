* standin_bias: behavioural bias for loop bring-up, never signed off
.subckt bias vdd vss en nbias
bref nref vss V = 0.55*u(v(en, vss) - v(vdd, vss)/2)
rref nref nbias 10k
.ends
