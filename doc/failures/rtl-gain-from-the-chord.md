# Preset and loop gain taken from the fine chord

The gain calibration counted divided edges at fine 0 and 255 of the searched
band and took both the loop gain and the fine preset from that chord. The
low-noise DCO's fine gain falls about threefold along the fine range (band 0
at tt: 1.07 MHz a code near fine 0, 0.43 near 255, 17 codes of the band on
the schematic), so wherever the loop locked the chord was off the local gain,
and the preset landed up to 21 codes off the code that hits the target. Three
cases showed it, each on the schematic fine curves of the bands in use:

- a cold start at tt and N = 5 took the preset 192.6 of band 0 (500 MHz lies
  at fine 174) into band 1 at fine 42 (true 27). Band tracking then stepped
  back to band 0 during the gear shift, the band's settling behind the strobe
  took the phase error to -4.8 ns, and every retry took the same path, so no
  lock flag came within 60 us;
- the table fill at ff preset N = 6 2.6 % off and ended in `cal_fail`;
- at ff and N = 5 the loop locked near fine 27, where the local gain is 1.39
  times the chord's, and the bandwidth reached 2.76 MHz.

The loop model's metamodel did not follow the steep bottom of the fine curve
(3.7 % off at tt and 7 % at ff in band 0), and the logic bench's plant was
linear, so neither showed the cases.

The gain is now counted over a fixed 64-code step centred where the loop will
lock. A chord count over 128 cycles places the step, the band is chosen on
that chord preset by the nearest-middle rule, and the step's two 512-cycle
counts give c and the preset. A tracking step during acquisition holds the
divider and releases the loop again once the band has settled. The loop model
runs on the schematic's 17-code fine curves of the bands in use, and the
logic bench's plant is a tt model bench file with those curves. The figures
of the three cases after the change are in the model notes.
