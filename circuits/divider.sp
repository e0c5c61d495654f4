* divider: TSPC down-counter dividing by N = 5 to 10

* Positive-edge TSPC flop, qb = not d after the rising edge. The output stage also
* needs xb high to pull qb down, because y is precharged high and could otherwise
* pull qb down briefly at a clock edge on which qb must stay high.
.subckt divider_flop d clk q qb vdd vss
xp1 n1 d vdd vdd sg13_lv_pmos w=1.0u l=0.13u    $ input stage pull-up stack, 2 high
xp2 x clk n1 vdd sg13_lv_pmos w=0.8u l=0.13u    $ input stage clock gate
xn1 x d vss vss sg13_lv_nmos w=0.42u l=0.13u    $ single pull-down, small to limit d load
xp6 xb x vdd vdd sg13_lv_pmos w=0.5u l=0.13u    $ drives one output-stage gate
xn6 xb x vss vss sg13_lv_nmos w=0.3u l=0.13u    $ drives one output-stage gate
xp3 y clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u   $ precharge, has all of clock low to finish
xn2 y x n2 vss sg13_lv_nmos w=1.0u l=0.13u      $ evaluate stack
xn3 n2 clk vss vss sg13_lv_nmos w=1.0u l=0.13u  $ evaluate clock foot
xp4 qb y vdd vdd sg13_lv_pmos w=1.0u l=0.13u    $ output stage pull-up
xn4 qb y n4 vss sg13_lv_nmos w=1.0u l=0.13u     $ output pull-down, 3 high
xn5 n4 xb n5 vss sg13_lv_nmos w=1.0u l=0.13u    $ output pull-down glitch gate
xn7 n5 clk vss vss sg13_lv_nmos w=1.0u l=0.13u  $ output pull-down clock foot
xp5 q qb vdd vdd sg13_lv_pmos w=1.6u l=0.13u    $ true output, fans out to three gates
xn8 q qb vss vss sg13_lv_nmos w=0.8u l=0.13u    $ true output, fans out to three gates
.ends

* Wider output stage for the load select
.subckt divider_flopstrong d clk q qb vdd vss
xp1 n1 d vdd vdd sg13_lv_pmos w=1.0u l=0.13u    $ input stage pull-up stack, 2 high
xp2 x clk n1 vdd sg13_lv_pmos w=0.8u l=0.13u    $ input stage clock gate
xn1 x d vss vss sg13_lv_nmos w=0.42u l=0.13u    $ single pull-down, small to limit d load
xp6 xb x vdd vdd sg13_lv_pmos w=0.8u l=0.13u    $ drives one output-stage gate
xn6 xb x vss vss sg13_lv_nmos w=0.5u l=0.13u    $ drives one output-stage gate
xp3 y clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u   $ precharge, has all of clock low to finish
xn2 y x n2 vss sg13_lv_nmos w=1.0u l=0.13u      $ evaluate stack
xn3 n2 clk vss vss sg13_lv_nmos w=1.0u l=0.13u  $ evaluate clock foot
xp4 qb y vdd vdd sg13_lv_pmos w=2.0u l=0.13u    $ output stage pull-up, qb fans out to four mux gates
xn4 qb y n4 vss sg13_lv_nmos w=2.0u l=0.13u     $ output pull-down, 3 high
xn5 n4 xb n5 vss sg13_lv_nmos w=2.0u l=0.13u    $ output pull-down glitch gate
xn7 n5 clk vss vss sg13_lv_nmos w=2.0u l=0.13u  $ output pull-down clock foot
xp5 q qb vdd vdd sg13_lv_pmos w=2.4u l=0.13u    $ true output, fans out to four mux gates
xn8 q qb vss vss sg13_lv_nmos w=1.2u l=0.13u    $ true output, fans out to four mux gates
.ends

* The same flop held clear while run is low. Its keeper makes qb static, so the
* clear holds with the clock stopped and the output delay varies less with the
* clock rate.
.subckt divider_flopclear d clk q qb run runn vdd vss
xp1 n1 d vdd vdd sg13_lv_pmos w=1.0u l=0.13u    $ input stage pull-up stack, 2 high
xp2 x clk n1 vdd sg13_lv_pmos w=0.8u l=0.13u    $ input stage clock gate
xn1 x d vss vss sg13_lv_nmos w=0.42u l=0.13u    $ single pull-down, small to limit d load
xp6 n6 runn vdd vdd sg13_lv_pmos w=1.0u l=0.13u $ glitch gate nor, 2-stack pull-up
xp7 xb x n6 vdd sg13_lv_pmos w=1.0u l=0.13u     $ glitch gate nor, 2-stack pull-up
xn6 xb x vss vss sg13_lv_nmos w=0.3u l=0.13u    $ glitch gate nor
xn9 xb runn vss vss sg13_lv_nmos w=0.3u l=0.13u $ clear blocks the output pull-down
xp3 y clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u   $ precharge, has all of clock low to finish
xn2 y x n2 vss sg13_lv_nmos w=1.0u l=0.13u      $ evaluate stack
xn3 n2 clk vss vss sg13_lv_nmos w=1.0u l=0.13u  $ evaluate clock foot
xp4 qb y vdd vdd sg13_lv_pmos w=1.0u l=0.13u    $ output stage pull-up
xp8 qb run vdd vdd sg13_lv_pmos w=0.5u l=0.13u  $ static clear, wins against a blocked pull-down
xn4 qb y n4 vss sg13_lv_nmos w=1.0u l=0.13u     $ output pull-down, 3 high
xn5 n4 xb n5 vss sg13_lv_nmos w=1.0u l=0.13u    $ output pull-down glitch gate
xn7 n5 clk vss vss sg13_lv_nmos w=1.0u l=0.13u  $ output pull-down clock foot
xp5 q qb vdd vdd sg13_lv_pmos w=0.8u l=0.13u    $ true output
xn8 q qb vss vss sg13_lv_nmos w=0.42u l=0.13u   $ true output
xp9 qb q vdd vdd sg13_lv_pmos w=0.22u l=0.5u    $ weak keeper, qb would float with the clock low
xn10 qb q vss vss sg13_lv_nmos w=0.22u l=0.5u   $ weak keeper
.ends

.subckt divider_inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.8u l=0.13u   $ unit inverter
xn y a vss vss sg13_lv_nmos w=0.42u l=0.13u  $ unit inverter
.ends

.subckt divider_nand2 a b y vdd vss
xp1 y a vdd vdd sg13_lv_pmos w=0.8u l=0.13u   $ parallel pull-up
xp2 y b vdd vdd sg13_lv_pmos w=0.8u l=0.13u   $ parallel pull-up
xn1 y a n1 vss sg13_lv_nmos w=0.84u l=0.13u   $ 2-stack at twice unit
xn2 n1 b vss vss sg13_lv_nmos w=0.84u l=0.13u $ 2-stack at twice unit
.ends

* y = not ((a1 or a2) and b and c)
.subckt divider_oai211 a1 a2 b c y vdd vss
xp1 n1 a1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u  $ 2-stack at twice unit
xp2 y a2 n1 vdd sg13_lv_pmos w=1.6u l=0.13u    $ 2-stack at twice unit
xp3 y b vdd vdd sg13_lv_pmos w=0.8u l=0.13u    $ single pull-up
xp4 y c vdd vdd sg13_lv_pmos w=0.8u l=0.13u    $ single pull-up
xn1 y a1 n2 vss sg13_lv_nmos w=1.2u l=0.13u    $ 3-stack at three times unit
xn2 y a2 n2 vss sg13_lv_nmos w=1.2u l=0.13u    $ 3-stack
xn3 n2 b n3 vss sg13_lv_nmos w=1.2u l=0.13u    $ 3-stack
xn4 n3 c vss vss sg13_lv_nmos w=1.2u l=0.13u   $ 3-stack
.ends

.subckt divider_nor2 a b y vdd vss
xp1 n1 a vdd vdd sg13_lv_pmos w=1.6u l=0.13u  $ 2-stack at twice unit
xp2 y b n1 vdd sg13_lv_pmos w=1.6u l=0.13u    $ 2-stack at twice unit
xn1 y a vss vss sg13_lv_nmos w=0.42u l=0.13u  $ parallel pull-down
xn2 y b vss vss sg13_lv_nmos w=0.42u l=0.13u  $ parallel pull-down
.ends

* y = not (a1 and a2 or b1 and b2)
.subckt divider_aoi22 a1 a2 b1 b2 y vdd vss
xp1 n1 a1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u  $ 2-stack at twice unit
xp2 n1 a2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u  $ 2-stack at twice unit
xp3 y b1 n1 vdd sg13_lv_pmos w=1.6u l=0.13u    $ 2-stack at twice unit
xp4 y b2 n1 vdd sg13_lv_pmos w=1.6u l=0.13u    $ 2-stack at twice unit
xn1 y a1 n2 vss sg13_lv_nmos w=0.84u l=0.13u   $ 2-stack at twice unit
xn2 n2 a2 vss vss sg13_lv_nmos w=0.84u l=0.13u $ 2-stack at twice unit
xn3 y b1 n3 vss sg13_lv_nmos w=0.84u l=0.13u   $ 2-stack at twice unit
xn4 n3 b2 vss vss sg13_lv_nmos w=0.84u l=0.13u $ 2-stack at twice unit
.ends

* y = not ((a1 or a2) and b)
.subckt divider_oai21 a1 a2 b y vdd vss
xp1 n1 a1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u  $ 2-stack at twice unit
xp2 y a2 n1 vdd sg13_lv_pmos w=1.6u l=0.13u    $ 2-stack at twice unit
xp3 y b vdd vdd sg13_lv_pmos w=0.8u l=0.13u    $ single pull-up
xn1 y a1 n2 vss sg13_lv_nmos w=0.84u l=0.13u   $ 2-stack at twice unit
xn2 y a2 n2 vss sg13_lv_nmos w=0.84u l=0.13u   $ 2-stack at twice unit
xn3 n2 b vss vss sg13_lv_nmos w=0.84u l=0.13u  $ 2-stack at twice unit
.ends

* The counter holds N while the synchronised run is low, counts down to 1 and
* reloads N from r3..r0 on the next edge, so a new ratio takes effect at the
* terminal count. r3..r0 are sampled only on that edge, and a change that lands
* within a setup time of it gives one period of a mixed ratio. The output flop
* is high in states 1, N and N-1, so out is high for three input cycles, and its
* rising edge is one clock-to-out delay after the input edge that enters state 1.
* Latency from run: two flops synchronise run and the counter starts from N, so
* the first rising edge of out follows the (N+1)th rising edge of in after run
* rises, that is N to N+1 input cycles plus the clock-to-out delay. r3..r0 must
* be stable by the second of those edges.
.subckt divider vdd vss in run r0 r1 r2 r3 out

* input clock buffer
xpc1 clkn in vdd vdd sg13_lv_pmos w=0.8u l=0.13u    $ small first stage, about one kit buf_1 input on the DCO
xnc1 clkn in vss vss sg13_lv_nmos w=0.5u l=0.13u    $ small first stage
xpc2 clk clkn vdd vdd sg13_lv_pmos w=4u l=0.13u     $ drives ten flop clock inputs, about 40 fF
xnc2 clk clkn vss vss sg13_lv_nmos w=2.4u l=0.13u   $ drives ten flop clock inputs

* run synchroniser
xrunn run runn vdd vss divider_inv
xsync1 run clk sync1 sync1n run runn vdd vss divider_flopclear
xsync2 sync1 clk go gon run runn vdd vss divider_flopclear

* ratio inputs
xir0 r0 r0n vdd vss divider_inv
xir1 r1 r1n vdd vss divider_inv
xir2 r2 r2n vdd vss divider_inv
xir3 r3 r3n vdd vss divider_inv

* Load select, high in state 1 or while held. It has a flop of its own, so the
* mux select comes straight from a flop output and not through a gate after A.
xloadd eq2n eq3n sync1 loadd vdd vss divider_oai21
xload loadd clk load loadn vdd vss divider_flopstrong

* down count, complemented
xm b1 b0 m vdd vss divider_nor2
xmo b1n b0n mo vdd vss divider_nand2
xdec1 b1 b0 b1n b0n dec1n vdd vss divider_aoi22
xdec2 b2 mo b2n m dec2n vdd vss divider_aoi22
xdec3 b2 mo b3 dec3n vdd vss divider_oai21

* next state, load ? r : count - 1
xnext0 load r0n loadn b0 d0 vdd vss divider_aoi22
xnext1 load r1n loadn dec1n d1 vdd vss divider_aoi22
xnext2 load r2n loadn dec2n d2 vdd vss divider_aoi22
xnext3 load r3n loadn dec3n d3 vdd vss divider_aoi22

* state 2 decode
xeq1 b3 b2 eq1 vdd vss divider_nor2
xeq2 b1 b0n eq2n vdd vss divider_nand2
xeq3 eq1 go eq3n vdd vss divider_nand2
xeq4 eq2n eq3n ad vdd vss divider_nor2

* output high in states 1, N and N-1
xod eq2n eq3n an a2n od vdd vss divider_oai211

* counter
xb0 d0 clk b0 b0n vdd vss divider_flop
xb1 d1 clk b1 b1n vdd vss divider_flop
xb2 d2 clk b2 b2n vdd vss divider_flop
xb3 d3 clk b3 b3n vdd vss divider_flop
xa ad clk a an run runn vdd vss divider_flopclear
xa2 a clk a2 a2n run runn vdd vss divider_flopclear

* output flop and driver
xo od clk o on run runn vdd vss divider_flopclear
xpo out on vdd vdd sg13_lv_pmos w=2.4u l=0.13u    $ 10 fF wire plus one kit buffer input in about 30 ps
xno out on vss vss sg13_lv_nmos w=1.4u l=0.13u    $ 10 fF wire plus one kit buffer input

.ends
