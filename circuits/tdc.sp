* tdc: flash TDC, pseudo-differential 16-stage chain sampled by sense-amplifier flops

* inverter
.subckt tdc_inv in out vdd vss wn=0.5u wp=0.75u
xp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u  $ sized by caller
xn out in vss vss sg13_lv_nmos w={wn} l=0.13u  $ sized by caller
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

* sense-amplifier flop, q high when inp is above inn at the rising clock
* The StrongARM latch is precharged while clk is low and decides on the rising
* edge. The NAND latch behind it holds q through the precharge, and nothing
* else is kept from one cycle to the next.
.subckt tdc_sense inp inn clk q vdd vss

* precharge
xpo1 outp clk vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xpo2 outn clk vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xpi1 sp clk vdd vdd sg13_lv_pmos w=0.25u l=0.13u
xpi2 sn clk vdd vdd sg13_lv_pmos w=0.25u l=0.13u

* latch
xpl1 outp outn vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xpl2 outn outp vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xnl1 outp outn sp vss sg13_lv_nmos w=0.6u l=0.13u
xnl2 outn outp sn vss sg13_lv_nmos w=0.6u l=0.13u

* input pair and tail
xni1 sn inp tail vss sg13_lv_nmos w=0.5u l=0.13u  $ tap load, sets the step
xni2 sp inn tail vss sg13_lv_nmos w=0.5u l=0.13u  $ tap load, sets the step
xnt tail clk vss vss sg13_lv_nmos w=1.2u l=0.13u

* output buffers and set-reset latch
* Inverters give the two latch outputs equal loads whatever the state of q.
xbs outn set vdd vss tdc_inv wn=0.3u wp=0.45u
xbr outp reset vdd vss tdc_inv wn=0.3u wp=0.45u
xns set q qb vdd vss tdc_nor2
xnr reset qb q vdd vss tdc_nor2
.ends

* NOR2 of the set-reset latch
.subckt tdc_nor2 a b out vdd vss
xpa mid a vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xpb out b mid vdd sg13_lv_pmos w=1.2u l=0.13u
xna out a vss vss sg13_lv_nmos w=0.5u l=0.13u
xnb out b vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends

* input gate, NAND2 with the enable at the foot
.subckt tdc_input in en out vdd vss
xpi out in vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xpe out en vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xni out in mid vss sg13_lv_nmos w=3.2u l=0.13u
xne mid en vss vss sg13_lv_nmos w=3.2u l=0.13u
.ends

.subckt tdc vdd vss en ref div dth0 dth1 dth2 sign q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15

* input buffers
* While en is low both inputs read low, so the chains stay reset and nothing
* switches. The div side has the same gate to keep the two paths matched.
xr1 ref en refn vdd vss tdc_input  $ drives the second stage and the dither loads
xr2 refn refb vdd vss tdc_inv wn=4.8u wp=7.2u  $ sharp edge, so the first-edge gate is done before the other input moves
xd1 div en divn vdd vss tdc_input  $ as the reference side
xd2 divn divb vdd vss tdc_inv wn=4.8u wp=7.2u  $ as the reference side

* reference dither
* Each load is an nmos whose channel forms under refn only while its source
* and drain are low, so the bit delays the falling refn and with it every
* reference path. Code n delays the reference by about n/8 of a step.
xdi0 dth0 dsn0 vdd vss tdc_inv wn=0.3u wp=0.45u  $ small, drives only the load sources
xdi1 dth1 dsn1 vdd vss tdc_inv wn=0.3u wp=0.45u  $ small, drives only the load sources
xdi2 dth2 dsn2 vdd vss tdc_inv wn=0.3u wp=0.45u  $ small, drives only the load sources
xdv0 dsn0 refn dsn0 vss sg13_lv_nmos w=0.85u l=0.5u  $ one unit, sets the dither step
xdv1a dsn1 refn dsn1 vss sg13_lv_nmos w=0.85u l=0.5u  $ two units
xdv1b dsn1 refn dsn1 vss sg13_lv_nmos w=0.85u l=0.5u  $ two units
xdv2a dsn2 refn dsn2 vss sg13_lv_nmos w=0.85u l=0.5u  $ four units
xdv2b dsn2 refn dsn2 vss sg13_lv_nmos w=0.85u l=0.5u  $ four units
xdv2c dsn2 refn dsn2 vss sg13_lv_nmos w=0.85u l=0.5u  $ four units
xdv2d dsn2 refn dsn2 vss sg13_lv_nmos w=0.85u l=0.5u  $ four units

* matched loads on divn, held off
* The kit buffer gives ref a faster edge than the divider gives div, so the
* reference path is about 10 ps slower at tt. An extra load on divn, sized
* on the code edges, takes that out.
xdvt vss divn vss vss sg13_lv_nmos w=0.91u l=0.5u  $ trim, centres the code edges
xdvd1 vdd divn vdd vss sg13_lv_nmos w=0.85u l=0.5u  $ same load as code 0
xdvd2 vdd divn vdd vss sg13_lv_nmos w=0.85u l=0.5u  $ same load as code 0
xdvd3 vdd divn vdd vss sg13_lv_nmos w=0.85u l=0.5u  $ same load as code 0
xdvd4 vdd divn vdd vss sg13_lv_nmos w=0.85u l=0.5u  $ same load as code 0
xdvd5 vdd divn vdd vss sg13_lv_nmos w=0.85u l=0.5u  $ same load as code 0
xdvd6 vdd divn vdd vss sg13_lv_nmos w=0.85u l=0.5u  $ same load as code 0
xdvd7 vdd divn vdd vss sg13_lv_nmos w=0.85u l=0.5u  $ same load as code 0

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
* corner. A sense-amplifier flop decides on a tap pair that crosses up to
* about two and a half steps after its clock, so the flops take their taps
* from the second stage on, and the trim loads on the first node cover the
* rest of that window less one step. That puts the first code edges one step
* from zero offset.
xla1 firstn la1 vdd vss tdc_inv wn=0.6u wp=0.9u    $ as the clock taper
xlat1 vss la1 vss vss sg13_lv_nmos w=1.24u l=0.13u  $ trim, sets the first code edge
xlat2 vdd la1 vdd vdd sg13_lv_pmos w=1.86u l=0.13u  $ trim, sets the first code edge
xla2 la1 la2 vdd vss tdc_inv wn=2u wp=3u          $ as the clock taper
xla3 la2 a0 vdd vss tdc_inv wn=5u wp=7.5u         $ as the clock taper
xla4 vdd a0 vdd vdd sg13_lv_pmos w=15.75u l=0.13u  $ flop clock load less the first stage
xla5 vss a0 vss vss sg13_lv_nmos w=16.5u l=0.13u   $ flop clock load less the first stage
xlb1 firstp lb1 vdd vss tdc_inv wn=0.6u wp=0.9u    $ as the clock taper
xlbt1 vss lb1 vss vss sg13_lv_nmos w=1.24u l=0.13u  $ trim, sets the first code edge
xlbt2 vdd lb1 vdd vdd sg13_lv_pmos w=1.86u l=0.13u  $ trim, sets the first code edge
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
xs18 a17 b17 a18 b18 vdd vss tdc_stage

* thermometer flops
* Each flop compares the rising tap of a stage with its falling partner, so
* every flop sees the same edge. Stages 1 and 18 only load the chain.
xf0 a2 b2 clk q0 vdd vss tdc_sense
xf1 b3 a3 clk q1 vdd vss tdc_sense
xf2 a4 b4 clk q2 vdd vss tdc_sense
xf3 b5 a5 clk q3 vdd vss tdc_sense
xf4 a6 b6 clk q4 vdd vss tdc_sense
xf5 b7 a7 clk q5 vdd vss tdc_sense
xf6 a8 b8 clk q6 vdd vss tdc_sense
xf7 b9 a9 clk q7 vdd vss tdc_sense
xf8 a10 b10 clk q8 vdd vss tdc_sense
xf9 b11 a11 clk q9 vdd vss tdc_sense
xf10 a12 b12 clk q10 vdd vss tdc_sense
xf11 b13 a13 clk q11 vdd vss tdc_sense
xf12 a14 b14 clk q12 vdd vss tdc_sense
xf13 b15 a15 clk q13 vdd vss tdc_sense
xf14 a16 b16 clk q14 vdd vss tdc_sense
xf15 b17 a17 clk q15 vdd vss tdc_sense

* arbiter
* The latch decides while both inputs are high. Its flop compares the two
* latch nodes on a delayed clock, so the latch has time to resolve near zero
* phase error, and it loads both nodes alike.
xa1 refb ref_first div_first vdd vss tdc_gate
xa2 divb div_first ref_first vdd vss tdc_gate
xc1 clk clkd1 vdd vss tdc_inv wn=0.3u wp=0.45u
xc2 clkd1 clkd2 vdd vss tdc_inv wn=0.3u wp=0.45u
xc3 clkd2 clkd3 vdd vss tdc_inv wn=0.3u wp=0.45u
xc4 clkd3 clkd vdd vss tdc_inv wn=0.6u wp=0.9u
xfs ref_first div_first clkd sign vdd vss tdc_sense
.ends
