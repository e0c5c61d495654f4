* clkbuf: gated, non-inverting clock driver for 200 fF of clock tree

* Static C2MOS flop, rising edge of ck. Both latches hold through a clocked
* feedback inverter, because the DCO parks its output high in standby and a
* TSPC flop would lose its state with the clock stopped. The hold loops also
* give the regeneration that a synchroniser needs.
.subckt clkbuf_flop d ck ckb en clear q vdd vss

* master, open while ck is low
xp1 n1 d vdd vdd sg13_lv_pmos w=1.6u l=0.13u     $ 2-stack, sets the setup time at ss
xp2 mb ck n1 vdd sg13_lv_pmos w=1.6u l=0.13u     $ clock device next to the output
xn2 mb ckb n2 vss sg13_lv_nmos w=1.0u l=0.13u    $ clock device next to the output
xn1 n2 d vss vss sg13_lv_nmos w=1.0u l=0.13u     $ 2-stack, sets the setup time at ss
xp3 m mb vdd vdd sg13_lv_pmos w=1.0u l=0.13u     $ loop gain for resolution
xn3 m mb vss vss sg13_lv_nmos w=0.5u l=0.13u     $ loop gain for resolution
xp4 n3 m vdd vdd sg13_lv_pmos w=0.5u l=0.13u     $ hold loop, clocked so it never fights d
xp5 mb ckb n3 vdd sg13_lv_pmos w=0.5u l=0.13u    $ hold loop
xn5 mb ck n4 vss sg13_lv_nmos w=0.3u l=0.13u     $ hold loop
xn4 n4 m vss vss sg13_lv_nmos w=0.3u l=0.13u     $ hold loop

* slave, open while ck is high
xp6 n5 mb vdd vdd sg13_lv_pmos w=1.6u l=0.13u    $ 2-stack, clock-to-out at ss
xp7 s ckb n5 vdd sg13_lv_pmos w=1.6u l=0.13u     $ clock device next to the output
xn7 s ck n6 vss sg13_lv_nmos w=1.0u l=0.13u      $ clock device next to the output
xn6 n6 mb vss vss sg13_lv_nmos w=1.0u l=0.13u    $ 2-stack, clock-to-out at ss
xp8 sb s vdd vdd sg13_lv_pmos w=1.0u l=0.13u     $ loop gain for resolution
xn8 sb s vss vss sg13_lv_nmos w=0.5u l=0.13u     $ loop gain for resolution
xp9 n7 sb vdd vdd sg13_lv_pmos w=0.5u l=0.13u    $ hold loop
xp10 s ck n7 vdd sg13_lv_pmos w=0.5u l=0.13u     $ hold loop
xn10 s ckb n8 vss sg13_lv_nmos w=0.3u l=0.13u    $ hold loop
xn9 n8 sb vss vss sg13_lv_nmos w=0.3u l=0.13u    $ hold loop

* Clear while en is low. Each device pulls a storage node against its weak
* hold loop only, since with gate low the data path agrees with the clear, and
* it adds a drain rather than a series device to the regenerating loops.
xpr mb en vdd vdd sg13_lv_pmos w=1.0u l=0.13u     $ beats the 0.3u hold stack
xnr s clear vss vss sg13_lv_nmos w=0.5u l=0.13u   $ beats the 0.5u hold stack

* output
xp11 q sb vdd vdd sg13_lv_pmos w=1.6u l=0.13u    $ drives up to 3.6 um of next-stage gates
xn11 q sb vss vss sg13_lv_nmos w=0.8u l=0.13u    $ drives up to 3.6 um of next-stage gates
.ends

* Static latch, open while ck is low. Its storage node qb drives the gating
* NOR directly to save a gate delay in the enable path.
.subckt clkbuf_latch d ck ckb en qb vdd vss
xp1 n1 d vdd vdd sg13_lv_pmos w=2.4u l=0.13u     $ 2-stack into about 6 um of NOR gates
xp2 qb ck n1 vdd sg13_lv_pmos w=2.4u l=0.13u     $ clock device next to the output
xn2 qb ckb n2 vss sg13_lv_nmos w=1.2u l=0.13u    $ clock device next to the output
xn1 n2 d vss vss sg13_lv_nmos w=1.2u l=0.13u     $ 2-stack into about 6 um of NOR gates
xp3 q qb vdd vdd sg13_lv_pmos w=0.8u l=0.13u     $ unit, feeds the hold loop only
xn3 q qb vss vss sg13_lv_nmos w=0.42u l=0.13u    $ unit
xp4 n3 q vdd vdd sg13_lv_pmos w=0.5u l=0.13u     $ hold loop
xp5 qb ckb n3 vdd sg13_lv_pmos w=0.5u l=0.13u    $ hold loop
xn5 qb ck n4 vss sg13_lv_nmos w=0.3u l=0.13u     $ hold loop
xn4 n4 q vss vss sg13_lv_nmos w=0.3u l=0.13u     $ hold loop

* clear while en is low
xpr qb en vdd vdd sg13_lv_pmos w=1.0u l=0.13u     $ beats the 0.3u hold stack, closes the NOR
.ends

* Both flops sample on the rising edge of in, so a metastable first flop has a
* whole period to settle, and the latch passes the enable while in is low and
* holds it while in is high. With sync2 on the falling edge the first flop had
* only half a period, which at ss is little more than its own clock to output.
.subckt clkbuf vdd vss in en gate out

* input stage
xp0 inb in vdd vdd sg13_lv_pmos w=1.6u l=0.13u       $ about 1.7 kit buf_1 inputs on the DCO
xn0 inb in vss vss sg13_lv_nmos w=0.8u l=0.13u       $ fan-out of 4 into NOR and clock

* synchroniser clocks
xpk1 ck inb vdd vdd sg13_lv_pmos w=2.0u l=0.13u      $ about 13 um of clock gates
xnk1 ck inb vss vss sg13_lv_nmos w=1.0u l=0.13u      $ about 13 um of clock gates
xpk2 ckb ck vdd vdd sg13_lv_pmos w=2.4u l=0.13u      $ 8 um of clock gates at a fan-out of 2, to keep the ck to ckb skew short
xnk2 ckb ck vss vss sg13_lv_nmos w=1.2u l=0.13u      $ 8 um of clock gates at a fan-out of 2

* Clear of the synchroniser and latch while the DCO is disabled. A reset
* can drop en and gate together with the enable open, and the ring then
* parks high, so without it out stays high and the held state passes a pulse
* at the restart.
xpc clear en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnc clear en vss vss sg13_lv_nmos w=0.3u l=0.13u

* synchroniser and enable latch
xsync1 gate ck ckb en clear sync1 vdd vss clkbuf_flop
xsync2 sync1 ck ckb en clear sync2 vdd vss clkbuf_flop
xlatch sync2 ck ckb en enb vdd vss clkbuf_latch

* gating NOR, n1 = in and en
xpg1 ng enb vdd vdd sg13_lv_pmos w=5.6u l=0.13u ng=2   $ held on while open, next to the rail
xpg2 n1 inb ng vdd sg13_lv_pmos w=5.6u l=0.13u ng=2    $ 2-stack, width sets the output duty cycle
xng1 n1 inb vss vss sg13_lv_nmos w=1.6u l=0.13u      $ taper of about 3 from the input stage
xng2 n1 enb vss vss sg13_lv_nmos w=0.5u l=0.13u      $ only holds n1 low while closed

* tapered driver
xp3 n2 n1 vdd vdd sg13_lv_pmos w=9u l=0.13u ng=4    $ taper of about 3
xn3 n2 n1 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=2   $ taper of about 3
xp4 out n2 vdd vdd sg13_lv_pmos w=28u l=0.13u ng=7   $ 200 fF, sized to the 0.6 mW budget at 1 GHz
xn4 out n2 vss vss sg13_lv_nmos w=15u l=0.13u ng=4   $ 200 fF, P to N ratio sets equal edges
.ends
