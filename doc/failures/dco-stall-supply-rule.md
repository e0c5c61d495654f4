# Stall deck read a sagged supply as running

The first version of `benches/dco_stall.sp` used one rule for the current and the supply searches: the ring starts when the `ra` to `rb` swing 24 to 30 ns after the kick is larger than the one 2 to 8 ns after it. For the current search the run is stretched in proportion to the lowered current, and there the rule worked (at ss the swing fell from 0.63 mV to 0.27 µV at 1/65 of the current). For the supply there is no such stretch. At tt the supply search went down to 0.41 V, and from 0.41 to 0.49 V the swing stayed at 1.3 to 1.9 mV in both windows, slightly larger in the late one. So the deck reported a ring that had hardly moved in 30 ns as running (`make dco-stall` at tt and ss, schematic).

The supply search now asks for a prompt start instead: the late swing must reach a quarter of the supply. With that rule the lowest supply is 0.68 V at tt and 0.65 V at ss, where the late swing rises steeply (from 0.11 to 0.34 V between 0.675 and 0.685 V at tt). The known-answer signals check the new rule too, with a kick that grows but stays small, which must fail it.
