# Bias start-up never released

The first start-up branch sensed the beta multiplier through an NMOS whose gate sat on `nb`. The multiplier runs in weak inversion, so `nb` is only about 0.33 V and that NMOS could not pull the start-up node down against its pull-up. The injector stayed on at every temperature and added a current that fell with temperature, so the PTAT branch came out flat or even falling.

We now sense the running state with a small PMOS copy of the mirror (`xs2`), which lifts the start-up node to the rail once the multiplier carries current, against a very weak NMOS pull-down (0.15/30 um). The injector is a PMOS into `nb` that is fully off when the node is high. The DC sweep from -40 to 125 C then shows the injector off and the PTAT current rising by about 0.35 %/K.
