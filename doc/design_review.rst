Design review
=============

The plan was reviewed on paper before any design work, by reviewers who had no part in it and who were given only the requirements and the plan. They worked concrete cases through it with small discrete-time loop calculations and ran no circuit simulation. A second reading of the plan later added five cases (R1 to R5), a review of the first landed loop and of the changed plan added findings 8 to 15, and a review of the controller, the model and the three corners added findings 16 to 28. Every fix below is in the design as planned; the last column says where it is built and tested now, and what is still open.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - The TDC read 0 for any error under one step. The 3.2 ps of DCO noise a cycle did not dither that 20 to 40 ps dead zone, so the loop wandered across it in a limit cycle and event runs gave 14 to 25 ps of jitter.
     - blocker
     - Mid-rise decode with no zero, e = sign·(2k+1) in half steps. TDC quantization comes from the event run, not from Δ/√12.
     - Unit test of the decode at k = 0 on both signs (``tests/rtl``, built). The loop bench's settling run, on the transistor TDC at tt, ss and ff, prints the largest k of its last 64 words (built). The ``model`` bench's jitter row comes from the event run of the loop model at every corner, and the settling run prints the rms and peak-to-peak phase error of its last 64 cycles.
   * - 2
     - A plain beta multiplier gives about +0.5 %/K, which the starved ring follows. A stored code moved 4 to 6 % for 10 K, past the fine range, and a fixed code spread by 2.2 times over the corners.
     - blocker
     - A CTAT branch (HBT Vbe over rppd) joins the beta multiplier so that the DAC reference is flat. Budget 0.1 %/K. Bands sized from the measured corner spread.
     - ``dco`` bench prints the fixed-code drift over the corner temperature ±10 °C (built). The ``model`` bench's relock row stores codes 10 °C away at every corner (built). The crossing runs (``make crossings``) were run once at four range crossings on the schematic, and every DCO row held there (corners notes).
   * - 3
     - A one-sided 5-step binary search could leave the target a whole coarse step above the code-128 point, out of fine reach, with no lock and no cal_fail. Even the nearest band left up to 22 MHz, which broke the 40 µs cold start.
     - blocker
     - The gain calibration's counts at fine 0 and 255 preset the fine code, and the band moves by one when the preset falls outside 64 to 192. Fine range about 2.2 coarse steps.
     - ``dco`` bench overlap rows, nominal and ten mismatch samples (built). The ``logic`` bench's cases at a band edge and on an exact count threshold, and the ``model`` bench's cold-start row at every corner (built).
   * - 4
     - With damping 1 and one cycle of delay the loop peaked 1.37 dB, and 1.6 dB at -20 % gain. Ki with 8 fraction bits was 2.4 LSB at N = 5. Gain measured at one point missed the band-to-band change.
     - major
     - z-domain design with the delay, damping 1.3. At least 12 fraction bits. Gain calibration repeated at every point during table fill, gains stored in the table.
     - Unit test of the gain normalization against the z-domain design at N = 5 and 10 (built). The ``model`` bench's bandwidth and peaking rows over N = 5 to 10, calibrated and with design gains, at every corner (built).
   * - 5
     - TDC code density had no guaranteed slip and too few hits. A Monte Carlo over start phases gave 12 to 35 % errors against a ±8 % budget.
     - major
     - Offset the DCO by at least two coarse bands, dither the fine LSBs with an LFSR, count whole wraps over about 1000 cycles.
     - Built; slips near p/q sampled q lanes, so the run now closes on a return and moves off lanes. Rows: the ``logic`` bench's sweep of slips near 1/3 to 1/10, the ``model`` bench's die sweep at every corner.
   * - 6
     - After a release the phase error is 1.3 to 2.3 ns, far past the ±320 ps range, and a 1 % frequency error outran the saturated proportional path. Relock took 3.7 to 6.1 µs and the loss-of-lock rule fired on every wake.
     - major
     - Gear shift (Kp×4, Ki×16) for 0.6 µs after a release or band move. The loss rule is armed only after lock has been flagged.
     - Gear shift and armed loss rule are in the RTL with unit tests (built). The ``model`` bench's relock row and the ``logic`` bench's wake and move cases, which check that no loss of lock is raised (built).
   * - 7
     - A dead fine DAC gave a count difference of 0 ± 1, which passed half the time and made the loop unstable without cal_fail. One in-range TDC sample gave a step 48 times too small.
     - major
     - Accept the TDC step only within 0.5 to 2 times design and the DCO fine gain only within 0.12 to 0.95 MHz a code (the measured spread over corners, points and mismatch, with margin), raise cal_fail otherwise, saturate the gains.
     - Unit test of gain_norm with out-of-range r and c (built). The ``logic`` bench's cases with a dead fine DAC, a TDC never in range, a target above and below the DCO range, and a TDC step or DCO gain out of range; each raises cal_fail and never flags lock (built).

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - Locked at 27 °C with the fine preset at 190, the tile warms to 85 °C. At 0.1 %/K the DCO drifts about 58 MHz (207 codes), the integrator rails, and nothing moves the band or searches again. Stored codes also go stale.
     - major
     - While locked, step the coarse code and offset fine by the measured band spacing before the integrator rails. Search again after a loss. Save live codes at every standby entry and move.
     - Band tracking in lock and acquisition, a new search after a loss, and write-back at every standby entry and move are built. The ``logic`` bench ramps the die from -40 to 125 °C while locked and keeps lock in the model. It has not been run on transistors.
   * - R2
     - In lock almost every word is k = 0, so the TDC acts as a sign detector. With 9.7 ps of jitter and a 40 ps step its mean gain is 40/(9.7·√(2π)) = 1.65 times the calibrated gain, which puts the bandwidth near 3.2 MHz. Code density cannot see this.
     - major
     - Dither the reference delay into the TDC over one step, and measure bandwidth and peaking with noise on and modulation under half a step.
     - The reference dither (three switched loads in the TDC, an LFSR and subtraction in the filter) is built, and the ``model`` bench measures bandwidth and peaking with noise and dither on and a modulation under half a step. Listed as ``review_bang_bang_gain`` until those rows are met at every corner.
   * - R3
     - The automatic table fill runs after lock is flagged, so a tile that took lock as "clock usable" at 0.5 GHz receives 0.6 to 1.2 GHz during the fill.
     - major
     - Fill only on a register command. Keep lock low and the output gated until the loop has relocked at the requested point.
     - Fill runs only on a register command with the gate closed. The ``logic`` bench checks that no reference cycle of gated output strays more than 1 % from the requested frequency over a fill and all 30 moves (built).
   * - R4
     - Standby lowers ``en`` at an arbitrary point of the DCO cycle, so the ring stops mid-pulse and clkbuf passes a runt to the clock tree. The first cycles after wake also reach the tile.
     - major
     - Gate the clock in clkbuf through DCO-clocked flops, closed before ``en`` falls and opened once the ring has settled. Check the least pulse width.
     - The gate in clkbuf passes two DCO-clocked flops, a latch and the AND, and the ``clkbuf`` bench's sweep holds the shortest pulse at 0.45 of a period (own row). The ``logic`` bench checks that the gate closes before the DCO stops (built).
   * - R5
     - A stopped divider leaves the TDC flops holding k = 0, so lock stays up with no output clock, and a wake whose ring fails raises lock on the held word.
     - major
     - lock_detect counts a reference cycle with no new divided edge as saturated, from a toggle flop on ``div`` brought into the reference domain.
     - Built in lock_detect with a unit test of a stopped divider, and the ``logic`` bench's stopped-divider case drops lock and gate within 10 cycles (built).

Review of the first loop
------------------------

This review read the landed cells, the loop deck and bench, the filter RTL and the bench figures at tt, and ran the block benches at tt again. Finding 15 rests on three whole-transistor loop runs made outside CI on the cells of that time.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 8
     - The ``tdc`` bench at tt read k = 1 at every offset from -40 to +40 ps, so the mid-rise code jumped by three steps at zero. With a one-step dither the loop would settle near +9 ps with three times the designed local gain. Code density averages over all codes, so the calibration can't see it.
     - blocker
     - First code edges at +1 and -1 step within ±15 % at every corner, dither span one step within ±15 %, and the model's TDC takes the measured edges.
     - The ``tdc`` bench prints both edges and the dither span in steps at every corner, with ``ref`` and ``div`` driven as in the loop, and the project's own rows hold them (built). With the corrected edge search the edges read +0.91 and -0.86 steps at tt, +1.13 and -1.11 at ss and +0.97 and -1.11 at ff. The model's TDC takes the measured edges. The range crossings and back-to-back cycles are still open (corners notes and the TDC failure notes).
   * - 9
     - The whole transistor loop took about 100 minutes at tt, and CI took 48 minutes with the loop bench timing out.
     - blocker
     - The specification's two runs stand in at every corner, and the whole transistor loop is a make target run outside CI.
     - ``loop`` bench at tt, ss and ff (built). ``make loop-full CORNER=tt|ss|ff`` was run at the three corners on the first cut of the cells and locked at each, with 126 to 146 minutes for the main run. The results are in the loop notes.
   * - 10
     - Locked at fine 224, standby stores 224. A wake 10 °C away needs about 36 codes more, the code clamps at 255, lock never rises, and with the gate closed nothing recovers.
     - blocker
     - Re-centred write-back (fine outside 64 to 192 is stored in the neighbouring band), band tracking during acquisition, and a 5 µs relock timeout that starts a new search.
     - The ``logic`` bench's wake and move cases from codes stored at fine 33 and 223 with the die 10 °C further out (built), and the ``model`` bench's relock row at every corner.
   * - 11
     - The gate opens only after 64 locked cycles, so a ten-cycle transistor run started from codes would show no output clock, and spur and power would miss clkbuf and its load.
     - major
     - The transistor run starts from the settling run's final controller state with lock set and the gate open, and fails with fewer than 10·N edges on ``clk_out``.
     - ``loop`` bench at every corner, with ``whelk_ctrl`` restored from a saved entry and the gate-open bit set (built).
   * - 12
     - At ss the first cut reached 1151 MHz with no wire load in the ring, so a 16 % extraction loss would leave it under 1.0 GHz. A faster DCO also pushes the divider.
     - major
     - Estimated wire loads on the ring nodes, at least 1.15 GHz on the schematic at ss and at ss -40 °C, and a divider that counts right up to 1.1 times each corner's DCO top.
     - ``dco`` bench at every corner and at ss -40 °C, held by the project's own row at 1150 MHz (1211.8 and 1237.2 MHz), and the ``divider`` bench's highest exact clock against its own rows (2250, 1600 and 3150 MHz at tt, ss and ff) (built). The drawn DCO's own configuration is not built yet.
   * - 13
     - A gate made of a latch alone is not glitch-free for an asynchronous ``gate``. A change inside the latch's window at a DCO edge shortens the pulse or passes a runt, and in lock the arrival phase is fixed.
     - major
     - ``gate`` passes two DCO-clocked flops, both on the rising edge, before the latch and the AND.
     - ``clkbuf`` bench sweeps the phase of either ``gate`` edge in 1 ps steps across the synchroniser's sampling point and prints the shortest pulse, held at 0.45 of a period by the project's own row; 0.496 at ss and 0.498 at ff (built).
   * - 14
     - With about 1.5 ps of DCO jitter a cycle against a 20 to 38 ps step, the undithered TDC in lock is a sign detector several times stronger than calibrated.
     - major
     - Three-bit reference dither over one step from an LFSR, subtracted in the decode.
     - Unit tests of the dither subtraction in ``pi_filter`` and of the LFSR (built), and the ``model`` bench's bandwidth and peaking rows with noise and dither on, each tone measured against an unmodulated twin loop with the same noise. Those rows were first met with the dither stuck at 0 in the model (finding 19); with the dither running and the signed noise estimate of finding 16, the CI run's ``model`` bench gives 1.87 to 2.15, 1.71 to 1.86 and 1.74 to 1.99 MHz and at most 0.90, 0.97 and 0.92 dB at tt, ss and ff (model).
   * - 15
     - The whole transistor loop locked at tt, but after the gear shift its phase error wandered from +18 to -37 ps and back over about 60 cycles, because the TDC gave the sign alone over ±55 ps and the integrator took about 50 cycles to cross one fine step. At ss the last 64 cycles spread 53 ps peak to peak (17.5 ps rms), at ff 18 ps (4.3 ps rms). The wander followed the width of the central code.
     - major
     - A uniform, dithered TDC (findings 8 and 14). If the wander still exceeds 3 ps rms, a first-order ΣΔ dithers the fine code by the filter's fraction bits.
     - Every loop run prints the rms and peak-to-peak phase error of its last 64 cycles (built). With the trimmed TDC, the dither and the sigma-delta, the settling runs give 6.3, 10.5 and 4.0 ps rms at tt, ss and ff, still over 3 ps at tt and ss. The first-order sigma-delta is built and on from reset. The model's jitter row includes its own wander.


Review of the controller, the model and the three corners
---------------------------------------------------------

This review read the third landing as landed, with a CI run on a clean clone, in four parts: the DCO noise estimate, the model against the settling run, the controller and its benches, and the honesty and run time of the sign-off. A sweep of the TDC cell alone in back-to-back 100 MHz cycles was run at tt, ss and ff with a deck written for the review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 16
     - The noise estimate weighted every source by Γ·√S. Extra DAC or mirror current speeds both edges, so the noise modulating function of the shared starving path changes sign with the edge, and the weighting dropped that sign. It also summed independent devices into one amplitude, so pull-up and pull-down flicker cancelled. At ff, kept signed and added in power, L(1 MHz) is about -75.9 dBc/Hz against the -82.4 reported, and the jitter near 43 ps against 20.4.
     - blocker
     - Each device is weighted by its own signed noise modulating function from an ``.ac`` transfer at every bias point, and the devices add in power. The bench checks itself against the measured gain of the shared starving path.
     - Built: at each of the cycle's bias points the noise bench holds the ring node, the driving stage's inner nodes ``vp`` and ``vn`` and every gate line that settles within a cycle, gives each held node its own ISF from kicks, weights each device by its own signed ``.ac`` transfer into every held node, adds the devices in power and prints L by source (ring stages, shared starving path, DACs, bias). The filtered gate lines stay free and their charge on ``vp`` and ``vn`` is added from ``.ac`` runs. The bench fails when the gain of a current drawn from ``bus`` differs by more than 10 % between the ISF and a transient: on the low-noise DCO the two agree within 0.7, 0.5 and 0.4 % at tt, ss and ff (noise step of one ``model`` bench run a corner, schematic), and on the first DCO within 0.2 % at tt and ff. A first version held ``ra`` alone, and on the split DCO it read 10 to 18 % high, because it missed the charge that the large coarse devices store on their drains and the fast gate lines' own response (failure note "Noise bench gain check fails on the split starving current"). The route through the slow gate lines is not checked by a transient. Unit tests ``test_noise``, ``test_netlist`` and ``test_noise_cli`` cover a shared source whose transfer changes sign over the cycle, held nodes and garbled inputs.
   * - 17
     - With the sign kept, the bias and the shared mirror gave 87 to 90 % of the DCO's phase noise from 100 kHz to 10 MHz at ff. A filter on the shared gates alone can't help, because a pole low enough to matter breaks the fine code's one-cycle settling.
     - blocker
     - The starving current is split in every stage: offset and coarse current through a filtered gate (rppd and MIM) with a bypass strobe on band changes, fine current through a small fast gate, a filter on ``nbias``, longer starving and mirror devices, and a larger ring. Budget -92 dBc/Hz at 1 MHz at every corner, bias and DCO at most 3 mW at ff.
     - Built in part: the DCO splits its starving current, with the offset and coarse current through a 1 MΩ rppd and MIM filter that the controller bypasses for 16 cycles on a band change and 64 on a start, and the fine current through a small fast mirror; the fine reference runs with the bias so it stays charged in standby. L(1 MHz) is -93.8, -94.7 and -91.8 dBc/Hz at tt, ss and ff with bias and DCO at 1.55, 1.41 and 1.73 mW (``model`` and ``dco`` bench runs, schematic; the CI figures are in the README), so the own row ``dco_phase_noise`` misses at ff by 0.2 dB and stands in ``signoff/pending`` with 20 design attempts in the DCO notes. The loop model's jitter is 5.6 to 8.2 ps (``model`` bench at tt, ss and ff, model). A band-tracking step in lock goes through the filter without the strobe, with the integrator shift spread along a matching first-order path (``track_shift``). The split DCO's fine gain falls about threefold across the fine range, which moves the loop bandwidth (``bandwidth_low`` misses at ss and ff, pending). A filter on ``nbias`` gave nothing at the bias's -115 to -125 dBc/Hz and was dropped.
   * - 18
     - In back-to-back 100 MHz cycles the TDC's central code spans -44 to +36 ps at tt (step 28.1 ps), beyond ±60 ps at ss and -32 to +28 ps at ff, while the bench's first-cycle search reads ±0.9 to 1.1 steps. The first edge also depends on the previous cycle's code.
     - blocker
     - First code edges at ±1 step within ±15 % in continuous cycles whatever the previous code (memory at most 0.15 step), with the cause of the memory removed in the cell.
     - Built: the flops are StrongARM latches precharged every cycle, with inverters into a NOR set-reset latch so that neither output load depends on the stored bit (failure note "TDC code memory in continuous cycles"). The ``tdc`` bench searches both first edges in cycles that follow a cycle of k = 0 and again after one of k ≥ 3, all at 100 MHz. The own rows hold at tt, ss and ff (``signoff sim`` of the ``tdc`` bench, schematic): edges after k = 0 at +0.96 / -0.92, +1.02 / -1.00 and +1.06 / -1.04 steps, memory 0.037, 0.038 and 0.045 step. The crossings are in the corner notes. The settling run's words against its errors have not been read again on the new cell.
   * - 19
     - The model held reset for two cycles, so the Verilated LFSR never loaded its seed, the dither stayed 0 in every model run, and every model figure was made without dither.
     - blocker
     - The model holds reset for at least three reference cycles and checks that the dither is alive.
     - Built: the model holds reset for three cycles and fails a run whose dither never leaves 0, and the ctest test ``test_sim_dither`` compares the model's dither code with an Icarus run of ``whelk_ctrl`` at every reference edge up to the 20th after the divider release. It fails on a model that holds reset for two cycles (shown by hand). Every model row is rerun with the dither on.
   * - 20
     - The model's TDC reads one code too many at large errors (10 against 9 at 300 ps at tt), because its edges and step come from the first-cycle search.
     - major
     - The model takes a table of k against offset, each side its own, from a continuous sweep over ±350 ps.
     - Built in the model and the benches: ``tdc_parameters`` passes the ``tdc`` deck's ``tdc_table.txt`` through ``whelk_measure tdc-table``, the model's TDC looks each word up in it, each side as measured, and a missing or garbled table stops the bench. The model also takes the stand-in's three fine points. On the sense-amplifier TDC's table the model meets the settling and overshoot rows at tt, ss and ff (17.6, 5.7 and 8.1 % and 6.0, 0.1 and 2.3 %, one ``signoff sim`` of the ``loop`` bench a corner, schematic TDC and bias), and misses the modulation row (44.5, 57.4 and 66.4 %, in ``signoff/pending``).
   * - 21
     - The sign flip was the first sweep point with the sign high, and defaulted to 1000 ps when none was.
     - major
     - Bisect the flip to 1 ps in continuous cycles and fail when none is found.
     - Built: the ``tdc`` bench bisects the flip in continuous cycles, prints the bracket it reached (``flip_search_width_ps``) and stops with an error when every test reads the same sign. With ``full = 0`` the flip comes from the measured cycles of the table. The row ``tdc_flip_offset`` holds the flip within 0.15 step of the centre of the k = 0 window at tt, ss and ff. The bracket reached 0.14 and 1.45 ps at tt and ss and 6.6 ps at ff, because the divider copy lands some cycles several ps away from their aim (``signoff/pending``).
   * - 22
     - The loop runs restore the 30 ps design TDC step at every corner, so the ss and ff runs use a gain that the calibration would never give.
     - major
     - The saved entry takes the TDC step and DCO gain that the same bench measures at that corner.
     - Built: the ``loop`` bench runs the ``tdc`` deck before it computes the entry and restores r from the measured step (2950, 4073 and 2128 at tt, ss and ff against 3146 for 30 ps) and c from the fine gain of its codes run, and the model's settling run takes r from its own ``tdc_step_ps``. On the sense-amplifier TDC tt and ss lock, and the settling run at ff ends with its lock flag low (``loop`` bench, one ``signoff sim`` a corner, schematic; failure note "Settling run at ff ends without its lock flag", ``signoff/pending``).
   * - 23
     - Standby during a recalibration's bias wait leaves the DCO and the controller clock running, and the TDC has no enable.
     - major
     - Standby from any state goes through the gate drain to sleep, and ``tdc_en`` blocks ``ref`` at the TDC input.
     - Built in the controller: standby is taken in every state but the bias wait after reset, which still parks in restore, and a search or calibration is dropped and run again after the wake. ``tdc_en`` is high only for the TDC calibration and the loop. The ``logic`` bench's cases after a recalibrate and inside the search and both calibrations count 0 DCO edges in 1000 reference cycles of standby (10,007 with the old rule) and check ``tdc_en`` low. The TDC cell's ``en`` pin and the standby transistor run are not part of this change.
   * - 24
     - ``lock_detect`` counts a cycle good on the raw k ≤ 2, before the dither is removed, so the accepted window is about -3 to +3.9 steps.
     - major
     - Judge the dither-corrected error within ±2 steps.
     - Built. ``lock_detect`` takes the error as ``pi_filter`` decodes it, in eighth steps with the dither added back. The Icarus bench ``tb_lock_window`` locks at ±1.5 steps and never at ±2.5 or ±2.9 steps with the dither on, and the raw rule fails four of its cases.
   * - 25
     - A reset while the gate is open leaves ``clk_out`` stuck high through reset and then passes a pulse at the reset codes.
     - major
     - The clkbuf enable clears while ``gate`` is low with the ring stopped, or ``en`` is held through the drain.
     - clkbuf has an ``en`` pin, wired to the DCO enable, that clears both flops and the latch while it is low. The ``clkbuf`` bench's reset case parks the ring high with the gate open, drops ``en`` and ``gate`` together and restarts the ring with ``gate`` low. Its own rows hold ``clk_out`` high for at most 1 ns after ``en`` falls and allow no pulse up to 20 ns after the restart (0.44, 0.62 and 0.32 ns and no pulse at tt, ss and ff) (built). The controller needs no change once the cell clears its gate flops while ``en`` is low. The ``logic`` bench's plant follows the cell, and its reset-while-locked case finds no stuck ``clk_out`` and no edge before the next gate opening, while the same run through a buffer without the clear sticks high and passes two edges at the restart.
   * - 26
     - The logic bench closes its loops around a typed plant from an earlier DCO.
     - major
     - The bench takes its plant from the same run's tt block runs, or the gap is listed.
     - In part: the plant is generated from the model bench's tt parameters of a CI run on the low-noise DCO, not from the bench's own run, and the gap stands in ``signoff/pending`` (``logic_plant``).
   * - 27
     - One CI run takes about 181 CPU minutes, too many for a 2-core machine within 120 minutes once the layout and the flow are added.
     - major
     - At most 150 CPU minutes a CI run, the layout and flow included, and no bench corner over 20 minutes.
     - Built in part. The ``dco`` bench no longer runs the coarse step and the start from ``en``, which the ``model`` bench runs once a corner for the model and for their two rows, and its run at ss and -40 °C measures the top code alone. The ``model`` bench's open coarse run is cut to 160 cycles and its ``tdc`` deck runs with ``full = 0``. Every command bench prints ``cpu_minutes``, and ``make bench-time`` tables a sign-off's runs. One ``signoff sim`` a corner gave 1.5 to 1.8 CPU minutes for the ``dco`` bench, 0.6 a mismatch sample, and 13.3 to 15.1 for the ``model`` bench (loop notes). Added to the last CI run's other benches that is about 190 CPU minutes, mostly the ``loop`` bench and the TDC fault's ``model`` reruns. No CI run has been made since. Open in ``signoff/pending`` (``ci_two_cores``, ``block_bench_time``). The CI run of commit a30b82d (``.ci/run`` on a clean clone with an empty HOME, 8 cores) took 125.4 CPU minutes in all and 111.2 in its sign-off benches, with no bench corner over 15.3 (``doc/loop.md``). That is 5.4 minutes over the 120 aimed at, so ``ci_two_cores`` stays in ``signoff/pending``; no run on two cores was made.
   * - 28
     - ``.ci/run`` installs nothing that it checks, falls back to a fixed kit path, and two ctest tests ignore the exit code.
     - minor
     - Install what Debian serves, require ``PDK_ROOT``, and judge exit code and output.
     - Built. ``.ci/run`` installs CMake, the compiler, Icarus and Verilator from Debian's packages when they are missing, requires Verilator 5 or later and stops when ``PDK_ROOT`` is not set. The model's and the logic bench's tests run through a launcher that prints a non-zero exit status, and every test judged by its output fails on that line. The ctest test ``exit_status_fails_matching_output`` checks this with a command that prints the expected line and exits with 3, and with the launcher made to return 4, ``whelk_model_settle``, ``whelk_logic_short`` and ``whelk_logic_reports_planted_miss`` failed (shown by hand). ``.ci/run`` ran green on a clean clone of commit a30b82d with an empty HOME, on this machine, where every package was already there, so its install step was not exercised.
   * - 30
     - Gain and preset come from the chord of a fine curve that bows threefold.
     - major
     - Count a fixed fine step centred where the loop locks.
     - Built: a 64-code step placed by a chord; ``model`` cases on schematic curves.
