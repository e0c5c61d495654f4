* tdc: flash TDC, pseudo-differential 16-stage chain sampled by TSPC flops

* inverter
.subckt tdc_inv in out vdd vss wn=0.5u wp=0.75u
xp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u  $ sized by caller
xn out in vss vss sg13_lv_nmos w={wn} l=0.13u  $ sized by caller
.ends

* weak inverter for keepers
.subckt tdc_weak in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=0.15u l=0.5u  $ long, so the flop overrides it
xn out in vss vss sg13_lv_nmos w=0.15u l=0.5u  $ long, so the flop overrides it
.ends

* NOR2, first edge
.subckt tdc_nor a b out vdd vss
xpa mid a vdd vdd sg13_lv_pmos w=2.4u l=0.13u   $ series pair, only resets the gate
xpb out b mid vdd sg13_lv_pmos w=2.4u l=0.13u   $ series pair, only resets the gate
xna out a vss vss sg13_lv_nmos w=2.4u l=0.13u   $ either input pulls down alone
xnb out b vss vss sg13_lv_nmos w=2.4u l=0.13u   $ either input pulls down alone
.ends

* NAND2, first edge
.subckt tdc_nandf a b out vdd vss
xpa out a vdd vdd sg13_lv_pmos w=3.6u l=0.13u   $ either input pulls up alone
xpb out b vdd vdd sg13_lv_pmos w=3.6u l=0.13u   $ either input pulls up alone
xna out a mid vss sg13_lv_nmos w=1.6u l=0.13u   $ series pair, only resets the gate
xnb mid b vss vss sg13_lv_nmos w=1.6u l=0.13u   $ series pair, only resets the gate
.ends

* NAND2, last edge
* The pull-down is split into two stacks with the inputs swapped, so the
* delay does not depend on which input arrives last.
.subckt tdc_nand a b out vdd vss
xpa out a vdd vdd sg13_lv_pmos w=2.4u l=0.13u   $ reset only
xpb out b vdd vdd sg13_lv_pmos w=2.4u l=0.13u   $ reset only
xn1 out a mid1 vss sg13_lv_nmos w=2.4u l=0.13u  $ stack a over b, wide so the late input alone sets the delay
xn2 mid1 b vss vss sg13_lv_nmos w=2.4u l=0.13u  $ stack a over b
xn3 out b mid2 vss sg13_lv_nmos w=2.4u l=0.13u  $ stack b over a
xn4 mid2 a vss vss sg13_lv_nmos w=2.4u l=0.13u  $ stack b over a
.ends

* arbiter NAND, input on the outer device
.subckt tdc_gate in fb out vdd vss
xpi out in vdd vdd sg13_lv_pmos w=0.6u l=0.13u   $ matched pair of the latch
xpf out fb vdd vdd sg13_lv_pmos w=0.6u l=0.13u   $ matched pair of the latch
xni out in mid vss sg13_lv_nmos w=0.8u l=0.13u   $ matched pair of the latch
xnf mid fb vss vss sg13_lv_nmos w=0.8u l=0.13u   $ matched pair of the latch
.ends

* delay stage pair
* The small cross-coupled pair holds the two outputs complementary, so both
* chains switch together and every stage has one rising output.
.subckt tdc_stage ina inb outa outb vdd vss
xia ina nodea vdd vss tdc_inv wn=4.8u wp=7.2u  $ sets the step, about 28 ps at tt
xib inb nodeb vdd vss tdc_inv wn=4.8u wp=7.2u  $ sets the step, about 28 ps at tt
xra nodea outa vss rppd w=4u l=0.2u b=0  $ short series rppd from the single chain
xrb nodeb outb vss rppd w=4u l=0.2u b=0  $ short series rppd from the single chain
xca outa outb vdd vss tdc_inv wn=0.3u wp=0.45u  $ weak, slows the stage little
xcb outb outa vdd vss tdc_inv wn=0.3u wp=0.45u  $ weak, slows the stage little
.ends

* TSPC flop with keeper, q = d at the rising clock edge
.subckt tdc_flop d clk q vdd vss

* clocked inverter, transparent while clk is low
xp1 p d vdd vdd sg13_lv_pmos w=0.4u l=0.13u   $ tap load, sets the step
xp2 x clk p vdd sg13_lv_pmos w=0.8u l=0.13u   $ series pair, wide to match the nmos
xn1 x d vss vss sg13_lv_nmos w=0.25u l=0.13u  $ tap load, sets the step

* precharged stage
xp3 y clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ precharge
xn2 y x e vss sg13_lv_nmos w=0.6u l=0.13u     $ evaluate
xn3 e clk vss vss sg13_lv_nmos w=0.6u l=0.13u $ evaluate

* output stage
xp4 z y vdd vdd sg13_lv_pmos w=0.6u l=0.13u   $ overrides the keeper
xn4 z clk f vss sg13_lv_nmos w=0.6u l=0.13u   $ overrides the keeper
xn5 f y vss vss sg13_lv_nmos w=0.6u l=0.13u   $ overrides the keeper

* keeper and output
* z floats while clk is low, so a weak feedback holds it static.
xo z q vdd vss tdc_inv wn=0.6u wp=0.9u        $ drives a buf_1 and 5 fF
xk q z vdd vss tdc_weak
.ends

.subckt tdc vdd vss ref div dth0 dth1 dth2 sign q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15

* input buffers
xr1 ref refn vdd vss tdc_inv wn=1.6u wp=2.4u  $ drives the second stage and the dither loads
xr2 refn refb vdd vss tdc_inv wn=4.8u wp=7.2u  $ sharp edge, so the first-edge gate is done before the other input moves
xd1 div divn vdd vss tdc_inv wn=1.6u wp=2.4u  $ as the reference side
xd2 divn divb vdd vss tdc_inv wn=4.8u wp=7.2u  $ as the reference side

* reference dither
* Each load is an nmos whose channel forms under refn only while its source
* and drain are low, so the bit delays the falling refn and with it every
* reference path. Code n delays the reference by about n/8 of a step.
xdi0 dth0 dsn0 vdd vss tdc_inv wn=0.3u wp=0.45u  $ small, drives only the load sources
xdi1 dth1 dsn1 vdd vss tdc_inv wn=0.3u wp=0.45u  $ small, drives only the load sources
xdi2 dth2 dsn2 vdd vss tdc_inv wn=0.3u wp=0.45u  $ small, drives only the load sources
xdv0 dsn0 refn dsn0 vss sg13_lv_nmos w=0.64u l=0.5u  $ one unit, sets the dither step
xdv1a dsn1 refn dsn1 vss sg13_lv_nmos w=0.64u l=0.5u  $ two units
xdv1b dsn1 refn dsn1 vss sg13_lv_nmos w=0.64u l=0.5u  $ two units
xdv2a dsn2 refn dsn2 vss sg13_lv_nmos w=0.64u l=0.5u  $ four units
xdv2b dsn2 refn dsn2 vss sg13_lv_nmos w=0.64u l=0.5u  $ four units
xdv2c dsn2 refn dsn2 vss sg13_lv_nmos w=0.64u l=0.5u  $ four units
xdv2d dsn2 refn dsn2 vss sg13_lv_nmos w=0.64u l=0.5u  $ four units

* matched loads on divn, held off
* The kit buffer gives ref a faster edge than the divider gives div, so the
* reference path is about 10 ps slower at tt. An extra load on divn, sized
* on the code edges, takes that out.
xdvt vss divn vss vss sg13_lv_nmos w=0.91u l=0.5u  $ trim, centres the code edges
xdvd1 vdd divn vdd vss sg13_lv_nmos w=0.64u l=0.5u  $ same load as code 0
xdvd2 vdd divn vdd vss sg13_lv_nmos w=0.64u l=0.5u  $ same load as code 0
xdvd3 vdd divn vdd vss sg13_lv_nmos w=0.64u l=0.5u  $ same load as code 0
xdvd4 vdd divn vdd vss sg13_lv_nmos w=0.64u l=0.5u  $ same load as code 0
xdvd5 vdd divn vdd vss sg13_lv_nmos w=0.64u l=0.5u  $ same load as code 0
xdvd6 vdd divn vdd vss sg13_lv_nmos w=0.64u l=0.5u  $ same load as code 0
xdvd7 vdd divn vdd vss sg13_lv_nmos w=0.64u l=0.5u  $ same load as code 0

* first edge into both chains
* The rising and falling launches come from a NOR and a NAND on complementary
* inputs. The pass gates give the inverted inputs the delay of the second
* buffer, so both chains start together.
xtr1 refn vdd refm vss sg13_lv_nmos w=0.7u l=0.13u  $ trimmed on the launch skew
xtr2 refn vss refm vdd sg13_lv_pmos w=1.05u l=0.13u  $ trimmed on the launch skew
xtd1 divn vdd divm vss sg13_lv_nmos w=0.7u l=0.13u  $ trimmed on the launch skew
xtd2 divn vss divm vdd sg13_lv_pmos w=1.05u l=0.13u  $ trimmed on the launch skew
xor1 refb divb firstn vdd vss tdc_nor
xor2 refm divm firstp vdd vss tdc_nandf

* launch delay
* Each line repeats the clock taper below, with gate loads in place of the
* flop clocks, so the chain starts as late as the flops are clocked at every
* corner. The flops still take a rising tap that crosses up to about 45 ps
* after their clock, and the trim loads on the first node cover that window
* less one step, which puts the first code edges one step from zero offset.
xla1 firstn la1 vdd vss tdc_inv wn=0.6u wp=0.9u    $ as the clock taper
xlat1 vss la1 vss vss sg13_lv_nmos w=1.66u l=0.13u  $ trim, sets the first code edge
xlat2 vdd la1 vdd vdd sg13_lv_pmos w=2.49u l=0.13u  $ trim, sets the first code edge
xla2 la1 la2 vdd vss tdc_inv wn=2u wp=3u          $ as the clock taper
xla3 la2 a0 vdd vss tdc_inv wn=5u wp=7.5u         $ as the clock taper
xla4 vdd a0 vdd vdd sg13_lv_pmos w=15.75u l=0.13u  $ flop clock load less the first stage
xla5 vss a0 vss vss sg13_lv_nmos w=16.5u l=0.13u   $ flop clock load less the first stage
xlb1 firstp lb1 vdd vss tdc_inv wn=0.6u wp=0.9u    $ as the clock taper
xlbt1 vss lb1 vss vss sg13_lv_nmos w=1.66u l=0.13u  $ trim, sets the first code edge
xlbt2 vdd lb1 vdd vdd sg13_lv_pmos w=2.49u l=0.13u  $ trim, sets the first code edge
xlb2 lb1 lb2 vdd vss tdc_inv wn=2u wp=3u          $ as the clock taper
xlb3 lb2 b0 vdd vss tdc_inv wn=5u wp=7.5u         $ as the clock taper
xlb4 vdd b0 vdd vdd sg13_lv_pmos w=15.75u l=0.13u  $ flop clock load less the first stage
xlb5 vss b0 vss vss sg13_lv_nmos w=16.5u l=0.13u   $ flop clock load less the first stage
xc0a a0 b0 vdd vss tdc_inv wn=0.3u wp=0.45u  $ as in a stage
xc0b b0 a0 vdd vss tdc_inv wn=0.3u wp=0.45u  $ as in a stage

* last edge to the flop clocks
xand1 refb divb lastn vdd vss tdc_nand
xand2 lastn clk1 vdd vss tdc_inv wn=0.6u wp=0.9u   $ taper, its edge rate moves the flop threshold
xand3 clk1 clk2 vdd vss tdc_inv wn=2u wp=3u    $ taper
xand4 clk2 clk vdd vss tdc_inv wn=5u wp=7.5u     $ 16 flop clocks and the arbiter delay

* delay chain
xs1 a0 b0 a1 b1 vdd vss tdc_stage
xs2 a1 b1 a2 b2 vdd vss tdc_stage
xs3 a2 b2 a3 b3 vdd vss tdc_stage
xs4 a3 b3 a4 b4 vdd vss tdc_stage
xs5 a4 b4 a5 b5 vdd vss tdc_stage
xs6 a5 b5 a6 b6 vdd vss tdc_stage
xs7 a6 b6 a7 b7 vdd vss tdc_stage
xs8 a7 b7 a8 b8 vdd vss tdc_stage
xs9 a8 b8 a9 b9 vdd vss tdc_stage
xs10 a9 b9 a10 b10 vdd vss tdc_stage
xs11 a10 b10 a11 b11 vdd vss tdc_stage
xs12 a11 b11 a12 b12 vdd vss tdc_stage
xs13 a12 b12 a13 b13 vdd vss tdc_stage
xs14 a13 b13 a14 b14 vdd vss tdc_stage
xs15 a14 b14 a15 b15 vdd vss tdc_stage
xs16 a15 b15 a16 b16 vdd vss tdc_stage
xs17 a16 b16 a17 b17 vdd vss tdc_stage

* thermometer flops
* Each flop takes the rising tap of its pair, so every flop sees the same edge.
xf0 b1 clk q0 vdd vss tdc_flop
xf1 a2 clk q1 vdd vss tdc_flop
xf2 b3 clk q2 vdd vss tdc_flop
xf3 a4 clk q3 vdd vss tdc_flop
xf4 b5 clk q4 vdd vss tdc_flop
xf5 a6 clk q5 vdd vss tdc_flop
xf6 b7 clk q6 vdd vss tdc_flop
xf7 a8 clk q7 vdd vss tdc_flop
xf8 b9 clk q8 vdd vss tdc_flop
xf9 a10 clk q9 vdd vss tdc_flop
xf10 b11 clk q10 vdd vss tdc_flop
xf11 a12 clk q11 vdd vss tdc_flop
xf12 b13 clk q12 vdd vss tdc_flop
xf13 a14 clk q13 vdd vss tdc_flop
xf14 b15 clk q14 vdd vss tdc_flop
xf15 a16 clk q15 vdd vss tdc_flop

* arbiter
* The latch decides while both inputs are high. Its flop samples it on a
* delayed clock, so the latch has time to resolve near zero phase error.
* A dummy flop loads the other latch node, so the latch has no bias.
xa1 refb ref_first div_first vdd vss tdc_gate
xa2 divb div_first ref_first vdd vss tdc_gate
xc1 clk clkd1 vdd vss tdc_inv wn=0.3u wp=0.45u
xc2 clkd1 clkd2 vdd vss tdc_inv wn=0.3u wp=0.45u
xc3 clkd2 clkd3 vdd vss tdc_inv wn=0.3u wp=0.45u
xc4 clkd3 clkd vdd vss tdc_inv wn=0.6u wp=0.9u
xfs ref_first clkd sign vdd vss tdc_flop
xfd div_first clkd sign_dummy vdd vss tdc_flop
.ends
