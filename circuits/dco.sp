* dco: coarse and fine current DACs, each with its own starving devices in a current-starved three-stage ring

.subckt dco_unit vss nbias d
xn d nbias vss vss sg13_lv_nmos w=1u l=2u  $ one bias diode finger, 5 uA, large area for matching
.ends

.subckt dco_stage vdd vss in out pslow pfast nslow nfast
xpc vp pslow vdd vdd sg13_lv_pmos w=96u l=0.6u ng=12  $ coarse starving device, long for low flicker and a saturated edge
xpf vp pfast vdd vdd sg13_lv_pmos w=7.2u l=0.5u  $ fine starving device, long for flicker
xpi out in vp vdd sg13_lv_pmos w=36u l=0.13u  $ switch well above the starved current
xni out in vn vss sg13_lv_nmos w=18u l=0.13u  $ switch well above the starved current
xnc vn nslow vss vss sg13_lv_nmos w=24u l=0.6u ng=6  $ coarse starving device, long for low flicker and a saturated edge
xnf vn nfast vss vss sg13_lv_nmos w=3.6u l=0.8u  $ fine starving device, long for flicker
.ends

.subckt dco_tap vdd vss a y
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u  $ light load on the ring node
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u  $ light load on the ring node
.ends

.subckt dco vdd vss nbias en byp c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 out

* enable and bypass strobe
xenp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u  $ logic only
xenn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u  $ logic only
xyp bypb byp vdd vdd sg13_lv_pmos w=0.5u l=0.13u  $ logic only
xyn bypb byp vss vss sg13_lv_nmos w=0.3u l=0.13u  $ logic only

* dump rail, open while disabled so that no DAC current flows
xdr dump enb vdd vdd sg13_lv_pmos w=10u l=0.13u  $ wide, small drop at the full dump current

* offset current, three units, sets the lowest band
xo0 vss nbias cbus dco_unit
xo1 vss nbias cbus dco_unit
xo2 vss nbias cbus dco_unit

* coarse DAC
xcb0 cb0 c0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u  $ logic only
xcn0 cb0 c0 vss vss sg13_lv_nmos w=0.3u l=0.13u  $ logic only
xcs0 cbus c0 cd0 vss sg13_lv_nmos w=1u l=0.13u m=1  $ switch scaled with the bit
xcd0 dump cb0 cd0 vss sg13_lv_nmos w=1u l=0.13u m=1  $ dump keeps the drain still
xc0_0 vss nbias cd0 dco_unit
xcb1 cb1 c1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u  $ logic only
xcn1 cb1 c1 vss vss sg13_lv_nmos w=0.3u l=0.13u  $ logic only
xcs1 cbus c1 cd1 vss sg13_lv_nmos w=1u l=0.13u m=2  $ switch scaled with the bit
xcd1 dump cb1 cd1 vss sg13_lv_nmos w=1u l=0.13u m=2  $ dump keeps the drain still
xc1_0 vss nbias cd1 dco_unit
xc1_1 vss nbias cd1 dco_unit
xcb2 cb2 c2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u  $ logic only
xcn2 cb2 c2 vss vss sg13_lv_nmos w=0.3u l=0.13u  $ logic only
xcs2 cbus c2 cd2 vss sg13_lv_nmos w=1u l=0.13u m=4  $ switch scaled with the bit
xcd2 dump cb2 cd2 vss sg13_lv_nmos w=1u l=0.13u m=4  $ dump keeps the drain still
xc2_0 vss nbias cd2 dco_unit
xc2_1 vss nbias cd2 dco_unit
xc2_2 vss nbias cd2 dco_unit
xc2_3 vss nbias cd2 dco_unit
xcb3 cb3 c3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u  $ logic only
xcn3 cb3 c3 vss vss sg13_lv_nmos w=0.3u l=0.13u  $ logic only
xcs3 cbus c3 cd3 vss sg13_lv_nmos w=1u l=0.13u m=8  $ switch scaled with the bit
xcd3 dump cb3 cd3 vss sg13_lv_nmos w=1u l=0.13u m=8  $ dump keeps the drain still
xc3_0 vss nbias cd3 dco_unit
xc3_1 vss nbias cd3 dco_unit
xc3_2 vss nbias cd3 dco_unit
xc3_3 vss nbias cd3 dco_unit
xc3_4 vss nbias cd3 dco_unit
xc3_5 vss nbias cd3 dco_unit
xc3_6 vss nbias cd3 dco_unit
xc3_7 vss nbias cd3 dco_unit
xcb4 cb4 c4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u  $ logic only
xcn4 cb4 c4 vss vss sg13_lv_nmos w=0.3u l=0.13u  $ logic only
xcs4 cbus c4 cd4 vss sg13_lv_nmos w=1u l=0.13u m=16  $ switch scaled with the bit
xcd4 dump cb4 cd4 vss sg13_lv_nmos w=1u l=0.13u m=16  $ dump keeps the drain still
xc4_0 vss nbias cd4 dco_unit
xc4_1 vss nbias cd4 dco_unit
xc4_2 vss nbias cd4 dco_unit
xc4_3 vss nbias cd4 dco_unit
xc4_4 vss nbias cd4 dco_unit
xc4_5 vss nbias cd4 dco_unit
xc4_6 vss nbias cd4 dco_unit
xc4_7 vss nbias cd4 dco_unit
xc4_8 vss nbias cd4 dco_unit
xc4_9 vss nbias cd4 dco_unit
xc4_10 vss nbias cd4 dco_unit
xc4_11 vss nbias cd4 dco_unit
xc4_12 vss nbias cd4 dco_unit
xc4_13 vss nbias cd4 dco_unit
xc4_14 vss nbias cd4 dco_unit
xc4_15 vss nbias cd4 dco_unit

* fine reference, folded down to 1/10 of a coarse unit
* It has no enable and runs whenever the bias does, standby included, because
* nf charges from its own 5 uA in about 700 ns and would miss the wake strobe.
xrn pd nbias vss vss sg13_lv_nmos w=1u l=2u  $ one bias diode finger
xrp pd pd vdd vdd sg13_lv_pmos w=2u l=1u  $ fold
xrm nd pd vdd vdd sg13_lv_pmos w=2u l=1u  $ fold
xrd nd nd vss vss sg13_lv_nmos w=0.6u l=1u m=10  $ fine unit fingers, sets the fine step
xrf nd nf vss rppd w=0.5u l=1923u b=0  $ about 1 Mohm, with the unit gates a pole near 15 kHz
xrb nd byp nf vss sg13_lv_nmos w=1u l=0.13u  $ bypass, closed by every strobe and through the bias wait
xrk nf vss cap_cmim w=75u l=75u  $ filter capacitor, about 8.4 pF

* cascode gate from its own replica stack, so that kicks on it stay off nf
xqm nc pd vdd vdd sg13_lv_pmos w=8u l=1u  $ fold, 4 times the reference for a fast nc
xqc nc nc nq vss sg13_lv_nmos w=0.3u l=0.5u m=40  $ replica cascode
xqd nq nq nr vss sg13_lv_nmos w=0.6u l=1u m=40  $ replica unit
xqs nr en vss vss sg13_lv_nmos w=2u l=0.13u  $ power-down switch, a few mV at 20 uA
xqk nc vss cap_cmim w=36u l=36u  $ holds nc while the fine drains step

* power-down
* nc is held high while disabled, because from ground it took over 50 ns to charge
* its capacitor and the cascodes starved the fine DAC until it had.
xqz nc en vdd vdd sg13_lv_pmos w=0.3u l=0.13u  $ power-down pull-up

* fine DAC, bit k is 2^k fine unit fingers. The cascode holds the unit
* drains still, since a drain step would kick nf through Cgd, and nf is
* a filtered node that recovers only with its filter. The switches of the
* upper bits grow with their current: one 0.5 um finger for the top bit
* dropped enough to starve its cascode, and fine 128 ran 3.1 MHz below 127.
xfb0 fb0 f0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u  $ logic only
xfn0 fb0 f0 vss vss sg13_lv_nmos w=0.3u l=0.13u  $ logic only
xfs0 bus f0 fd0 vss sg13_lv_nmos w=0.5u l=0.13u  $ switch
xfd0 dump fb0 fd0 vss sg13_lv_nmos w=0.5u l=0.13u  $ dump keeps the drain still
xg0 fd0 nc fu0 vss sg13_lv_nmos w=0.3u l=0.5u m=1  $ cascode
xf0 fu0 nf vss vss sg13_lv_nmos w=0.6u l=1u m=1  $ 1 fine units
xfb1 fb1 f1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u  $ logic only
xfn1 fb1 f1 vss vss sg13_lv_nmos w=0.3u l=0.13u  $ logic only
xfs1 bus f1 fd1 vss sg13_lv_nmos w=0.5u l=0.13u  $ switch
xfd1 dump fb1 fd1 vss sg13_lv_nmos w=0.5u l=0.13u  $ dump keeps the drain still
xg1 fd1 nc fu1 vss sg13_lv_nmos w=0.3u l=0.5u m=2  $ cascode
xf1 fu1 nf vss vss sg13_lv_nmos w=0.6u l=1u m=2  $ 2 fine units
xfb2 fb2 f2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u  $ logic only
xfn2 fb2 f2 vss vss sg13_lv_nmos w=0.3u l=0.13u  $ logic only
xfs2 bus f2 fd2 vss sg13_lv_nmos w=0.5u l=0.13u  $ switch
xfd2 dump fb2 fd2 vss sg13_lv_nmos w=0.5u l=0.13u  $ dump keeps the drain still
xg2 fd2 nc fu2 vss sg13_lv_nmos w=0.3u l=0.5u m=4  $ cascode
xf2 fu2 nf vss vss sg13_lv_nmos w=0.6u l=1u m=4  $ 4 fine units
xfb3 fb3 f3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u  $ logic only
xfn3 fb3 f3 vss vss sg13_lv_nmos w=0.3u l=0.13u  $ logic only
xfs3 bus f3 fd3 vss sg13_lv_nmos w=0.5u l=0.13u  $ switch
xfd3 dump fb3 fd3 vss sg13_lv_nmos w=0.5u l=0.13u  $ dump keeps the drain still
xg3 fd3 nc fu3 vss sg13_lv_nmos w=0.3u l=0.5u m=8  $ cascode
xf3 fu3 nf vss vss sg13_lv_nmos w=0.6u l=1u m=8  $ 8 fine units
xfb4 fb4 f4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u  $ logic only
xfn4 fb4 f4 vss vss sg13_lv_nmos w=0.3u l=0.13u  $ logic only
xfs4 bus f4 fd4 vss sg13_lv_nmos w=0.5u l=0.13u m=2  $ switch, one finger for every 8 units
xfd4 dump fb4 fd4 vss sg13_lv_nmos w=0.5u l=0.13u m=2  $ dump, as wide as its switch
xg4 fd4 nc fu4 vss sg13_lv_nmos w=0.3u l=0.5u m=16  $ cascode
xf4 fu4 nf vss vss sg13_lv_nmos w=0.6u l=1u m=16  $ 16 fine units
xfb5 fb5 f5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u  $ logic only
xfn5 fb5 f5 vss vss sg13_lv_nmos w=0.3u l=0.13u  $ logic only
xfs5 bus f5 fd5 vss sg13_lv_nmos w=0.5u l=0.13u m=4  $ switch, one finger for every 8 units
xfd5 dump fb5 fd5 vss sg13_lv_nmos w=0.5u l=0.13u m=4  $ dump, as wide as its switch
xg5 fd5 nc fu5 vss sg13_lv_nmos w=0.3u l=0.5u m=32  $ cascode
xf5 fu5 nf vss vss sg13_lv_nmos w=0.6u l=1u m=32  $ 32 fine units
xfb6 fb6 f6 vdd vdd sg13_lv_pmos w=0.5u l=0.13u  $ logic only
xfn6 fb6 f6 vss vss sg13_lv_nmos w=0.3u l=0.13u  $ logic only
xfs6 bus f6 fd6 vss sg13_lv_nmos w=0.5u l=0.13u m=8  $ switch, one finger for every 8 units
xfd6 dump fb6 fd6 vss sg13_lv_nmos w=0.5u l=0.13u m=8  $ dump, as wide as its switch
xg6 fd6 nc fu6 vss sg13_lv_nmos w=0.3u l=0.5u m=64  $ cascode
xf6 fu6 nf vss vss sg13_lv_nmos w=0.6u l=1u m=64  $ 64 fine units
xfb7 fb7 f7 vdd vdd sg13_lv_pmos w=0.5u l=0.13u  $ logic only
xfn7 fb7 f7 vss vss sg13_lv_nmos w=0.3u l=0.13u  $ logic only
xfs7 bus f7 fd7 vss sg13_lv_nmos w=0.5u l=0.13u m=16  $ switch, one finger for every 8 units
xfd7 dump fb7 fd7 vss sg13_lv_nmos w=0.5u l=0.13u m=16  $ dump, as wide as its switch
xg7 fd7 nc fu7 vss sg13_lv_nmos w=0.3u l=0.5u m=128  $ cascode
xf7 fu7 nf vss vss sg13_lv_nmos w=0.6u l=1u m=128  $ 128 fine units

* coarse and offset current: diode, then a slow filter to each side of the ring
xec psum en cbus vss sg13_lv_nmos w=8u l=0.13u  $ enable switch, low drop at full current
xsd psum psum vdd vdd sg13_lv_pmos w=10.9u l=0.6u ng=2  $ coarse diode, mirror ratio 8.81
xsn nsum psum vdd vdd sg13_lv_pmos w=43.6u l=0.6u ng=8  $ copy at four times the diode current, so that nsum settles within the strobe
xsnd nsum nsum vss vss sg13_lv_nmos w=10.8u l=0.6u ng=4  $ NMOS coarse diode, mirror ratio 2.22 at four times the current
xsrp psum pslow vss rppd w=0.5u l=1923u b=0  $ about 1 Mohm, pole near 45 kHz with the gates
xsrn nsum nslow vss rppd w=0.5u l=1923u b=0  $ about 1 Mohm, pole near 9 kHz
xscp pslow vdd cap_cmim w=37.5u l=37.5u  $ about 2.1 pF, small so that psum settles within the strobe
xscn nslow vss cap_cmim w=75u l=75u  $ about 8.4 pF
xscm nslow vss cap_cmim w=75u l=75u  $ about 8.4 pF more, since the ring follows nslow far more than pslow

* bypass of both filters while byp is high
xsbp psum byp pslow vss sg13_lv_nmos w=6u l=0.13u  $ bypass
xsbq psum bypb pslow vdd sg13_lv_pmos w=6u l=0.13u  $ bypass
xsbn nsum byp nslow vss sg13_lv_nmos w=6u l=0.13u  $ bypass
xsbr nsum bypb nslow vdd sg13_lv_pmos w=6u l=0.13u  $ bypass

* fine current: small fast diode, no filter
xes pfast en bus vss sg13_lv_nmos w=2u l=0.13u  $ enable switch
xsf pfast pfast vdd vdd sg13_lv_pmos w=9u l=0.5u  $ fine diode, mirror ratio 0.8
xsfn nfast pfast vdd vdd sg13_lv_pmos w=9u l=0.5u  $ copy for the NMOS side
xsfd nfast nfast vss vss sg13_lv_nmos w=4.5u l=0.8u  $ NMOS fine diode, mirror ratio 0.8

* power-down
* The filtered nodes are pulled to the rails too, so the ring stops at once, and the
* byp strobe that comes with en recharges them.
xsu psum en vdd vdd sg13_lv_pmos w=0.3u l=0.13u  $ pull-up
xsv pslow en vdd vdd sg13_lv_pmos w=0.3u l=0.13u  $ pull-up
xsw pfast en vdd vdd sg13_lv_pmos w=0.3u l=0.13u  $ pull-up
xsz nsum enb vss vss sg13_lv_nmos w=0.3u l=0.13u  $ pull-down
xsy nslow enb vss vss sg13_lv_nmos w=0.3u l=0.13u  $ pull-down
xsx nfast enb vss vss sg13_lv_nmos w=0.3u l=0.13u  $ pull-down

* ring
xs1 vdd vss ra rb pslow pfast nslow nfast dco_stage
xs2 vdd vss rb rc pslow pfast nslow nfast dco_stage
xs3 vdd vss rc ra pslow pfast nslow nfast dco_stage

* wire loads
* Loads are 0.2 fF/um of the routed length in a compact cell, rounded up to 5 fF, except
* on the ring nodes. These are rounded to the fF, because the ring speed moves by a few
* percent for every fF there.
cw_ra ra vss 7f        $ stage output to the next stage, its tap and clamp, about 35 um
cw_rb rb vss 7f        $ about 35 um
cw_rc rc vss 7f        $ about 35 um
cw_ta ta vss 5f        $ tap to the restorer, about 10 um
cw_ob ob vss 5f        $ restorer inner node, about 5 um
cw_psum psum vss 5f    $ coarse diode, its copy, resistor and bypass, about 20 um
cw_pslow pslow vss 15f $ filter node to three coarse PMOS gates, about 60 um
cw_nsum nsum vss 5f    $ NMOS coarse diode, resistor and bypass, about 15 um
cw_nslow nslow vss 15f $ filter node to three coarse NMOS gates, about 60 um
cw_pfast pfast vss 10f $ fine diode to three fine PMOS gates and the copy, about 40 um
cw_nfast nfast vss 10f $ fine NMOS diode to three fine NMOS gates, about 40 um
cw_cbus cbus vss 15f   $ coarse summing node across the coarse array, about 70 um
cw_bus bus vss 10f     $ fine summing node across the fine array, about 45 um
cw_dump dump vss 15f   $ dump rail across both DAC arrays, about 70 um
cw_nbias nbias vss 10f $ unit gates across the coarse array, about 45 um
cw_nf nf vss 10f       $ fine unit gates across the fine array, about 40 um
cw_nd nd vss 5f        $ fine reference diode, about 10 um
cw_nc nc vss 10f       $ cascode gates across the fine array, about 40 um
cw_pd pd vss 5f        $ fold gates, about 10 um
cw_enb enb vss 15f     $ enable to the dump switch, clamps and pull-downs, about 70 um
cw_bypb bypb vss 10f   $ inverted strobe to the PMOS bypass switches, about 40 um

* parked state while disabled
xka ra enb vss vss sg13_lv_nmos w=0.15u l=0.13u  $ clamp
xkb rb en vdd vdd sg13_lv_pmos w=0.15u l=0.13u  $ clamp
xkc rc enb vss vss sg13_lv_nmos w=0.15u l=0.13u  $ clamp

* output restorer, equal taps on every node
xta vdd vss ra ta dco_tap
xtb vdd vss rb tb dco_tap
xtc vdd vss rc tc dco_tap
xo1p ob ta vdd vdd sg13_lv_pmos w=2u l=0.13u  $ fan-out of 2
xo1n ob ta vss vss sg13_lv_nmos w=1u l=0.13u  $ fan-out of 2
xo2p out ob vdd vdd sg13_lv_pmos w=5u l=0.13u  $ drives about 25 fF
xo2n out ob vss vss sg13_lv_nmos w=2.5u l=0.13u  $ drives about 25 fF
.ends
