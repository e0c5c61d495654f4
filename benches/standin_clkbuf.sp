* standin_clkbuf: behavioural clock buffer for loop bring-up, never signed off
.subckt clkbuf vdd vss in out
bdrive drive vss V = v(vdd, vss)*(1 + tanh(20*(v(in, vss) - v(vdd, vss)/2)))/2
rdrive drive out 100
.ends
