* clkbuf: four-stage tapered inverter chain, non-inverting, for 200 fF of clock tree

.subckt clkbuf vdd vss in out
xp1 n1 in vdd vdd sg13_lv_pmos w=0.9u l=0.13u        $ about one kit buf_1 input on the DCO
xn1 n1 in vss vss sg13_lv_nmos w=0.5u l=0.13u        $ about one kit buf_1 input
xp2 n2 n1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2     $ taper of about 3.5
xn2 n2 n1 vss vss sg13_lv_nmos w=1.6u l=0.13u        $ taper of about 3.5
xp3 n3 n2 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4    $ taper of about 3.5
xn3 n3 n2 vss vss sg13_lv_nmos w=5.4u l=0.13u ng=2   $ taper of about 3.5
xp4 out n3 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8   $ 200 fF with about 40 ps edges
xn4 out n3 vss vss sg13_lv_nmos w=17u l=0.13u ng=4   $ 200 fF, P to N ratio sets equal edges
.ends
