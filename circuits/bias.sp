* bias: beta multiplier plus Vbe/R branch, summed into the nbias diode
.subckt bias vdd vss en nbias

* enable inverter
xinp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u  $ logic only
xinn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u  $ logic only

* beta multiplier
xm1 nb nb vss vss sg13_lv_nmos w=4u l=1u  $ wide for weak inversion, PTAT current
xm2 nr nb ns vss sg13_lv_nmos w=4u l=1u ng=1 m=4  $ K = 4 against xm1
xrb ns vss vss rppd w=0.5u l=20u b=0  $ sets the PTAT current
xm3 nr nr vdd vdd sg13_lv_pmos w=2u l=1u  $ mirror diode
xm4 nb nr vdd vdd sg13_lv_pmos w=2u l=1u  $ 1:1 mirror

* start-up
xs1 st en vss vss sg13_lv_nmos w=0.15u l=30u  $ weak pull-down, well under the xs2 copy
xs2 st nr vdd vdd sg13_lv_pmos w=1u l=1u  $ mirror copy releases start-up
xs3 nb st vdd vdd sg13_lv_pmos w=0.3u l=0.26u  $ injects into nb while st is low
xs4 st en vdd vdd sg13_lv_pmos w=0.3u l=0.13u  $ holds start-up off in power-down

* Vbe over R
* Self-heating of the HBT is off. Its thermal node gives NaN in the first
* operating-point iteration at 115 C, and it would amount to microwatts here.
xq1 y x vss vss npn13G2 Nx=1 selft=0  $ single emitter, Vbe near 0.75 V
xrc x vss vss rppd w=0.5u l=140u b=0  $ CTAT current Vbe/R
xmq y nr vdd vdd sg13_lv_pmos w=1u l=1u  $ collector bias, half the PTAT current
xmy z y vss vss sg13_lv_nmos w=0.3u l=8u  $ low gm keeps the loop slow
xmz z z vdd vdd sg13_lv_pmos w=0.5u l=1u  $ diode load, quarter of the CTAT current
xmf x z vdd vdd sg13_lv_pmos w=2u l=1u  $ drives the resistor
xcc y vss cap_cmim w=35u l=35u  $ dominant pole of the Vbe loop

* output sum
xop nbias nr vdd vdd sg13_lv_pmos w=1.2u l=1u  $ PTAT share, 4 uA
xoc nbias z vdd vdd sg13_lv_pmos w=3.2u l=1u  $ CTAT share, 16 uA, trimmed for a flat DCO frequency
xout nbias nbias vss vss sg13_lv_nmos w=1u l=2u ng=1 m=4  $ reference diode, 5 uA per finger

* power-down
xd1 nr en vdd vdd sg13_lv_pmos w=0.3u l=0.13u  $ switch
xd2 z en vdd vdd sg13_lv_pmos w=0.3u l=0.13u  $ switch
xd3 nb enb vss vss sg13_lv_nmos w=0.3u l=0.13u  $ switch
xd4 nbias enb vss vss sg13_lv_nmos w=0.3u l=0.13u  $ switch
.ends
