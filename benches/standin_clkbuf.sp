* standin_clkbuf: behavioural gated clock buffer for loop bring-up, never signed off

* The gate and en act at once, with no synchroniser, so they can cut a pulse.
.subckt clkbuf vdd vss in en gate out
bdrive drive vss V = v(vdd, vss)*(1 + tanh(20*(v(in, vss) - v(vdd, vss)/2)))*(1 + tanh(20*(v(gate, vss) - v(vdd, vss)/2)))*(1 + tanh(20*(v(en, vss) - v(vdd, vss)/2)))/8
rdrive drive out 100
.ends
