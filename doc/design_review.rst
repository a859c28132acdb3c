Design review of the first-release plan
=======================================

The plan of the first release went through one design review before this repository began, and a second
set of cases was raised later. Findings on cells after they landed follow. This table keeps each finding with the case that shows it, its
severity, the fix, and the test or run that covers it. Severity is critical (a binding row, the
flow or CI cannot work), major (a row, check or fault detection is likely to fail or is unsound)
or minor. A finding whose part is not built yet names that part, and its row in
``signoff/pending`` stays until the part lands.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 26 8 22 17

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The cascode fault cannot fail the latency row.
     - At ss, -20 C and Vex 2 V, cutting five 0.42 um cascode fingers to one adds 37 to 67 ps,
       which leaves latency far under 500 ps.
     - critical
     - An own budget row, sense_lag at most 40 ps, catches the fault. Cascode finger counts are
       multiples of five.
     - The design-point reader refuses other counts (``tests/test_design.py``). The latency
       bench's row sense_lag, worst 25.1 ps at ss_hot on the schematic, catches the fault
       cascode_fifth at all 14 conditions (59 to 108 ps). The patched copy's latency reached 703 ps
       at ss_cold, Vex 2 V, so the latency row catches it too on this design point
       (``doc/block_benches.md``).
   * - R2
     - The native cascode does not clamp the sense node to 1.2 V.
     - With the anode at vq and the cascode gate at vdd, the sense node reaches 1.6 V at tt and
       2.0 V at ff, 85 C and 1.32 V.
     - major
     - The cascode gate sits at vcas below vdd, and the sense node stays at or below 1.8 V in
       every state.
     - Own row anode_sense_max on the anode stage bench at every corner, with vcas at 0.8 V
       from a bench source, worst 1.322 V at ff_hot after extraction (see F1). The row over
       every bench of the block, sense_max and sense_max_*, holds at most 1.340 V on the schematic, with
       the parked node's change at gmin 1e-18 under 1.3 mV (``doc/block_benches.md``).
   * - R3
     - Every wake-up gives a false ``out`` edge and can short vq to vss.
     - The parked anode holds the sense node at 1.4 to 2.0 V, so ``out`` rises with ``en``, and
       the quench request overlaps the wake recharge pulse.
     - major
     - An armed flag, set at the end of the wake recharge, gates ``out`` and the hold-off
       start. The timer is held expired in sleep.
     - ``benches/function.sp`` on the schematic at every corner: rows
       function_out_before_armed_ratio, function_wake_break and, with an avalanche during the wake
       recharge, function_wake_avalanche_out_ratio. ``benches/enable.sp`` at dt = 0 and 7, rows
       enable_out_before_armed (at most 0.9 % of vdd) and enable_latency (an avalanche at the armed
       instant, worst 475.7 ps at ss_cold), see finding F9.
   * - R4
     - An avalanche during the recharge pulse locks the block with ``out`` high.
     - An avalanche 0.6 ns into a 3 ns one-shot leaves the anode at 0.86 V (Vex 2 V) with no
       new edge to start a quench.
     - major
     - A new quench and hold-off start when the one-shot ends with the discriminator
       asserted. The detector model latches smoothly.
     - The anode stage bench prints ``reset_hold_v``, the anode level during an avalanche
       while the reset switch conducts, 0.54 to 0.78 V at Vex 2 V after extraction. The
       detector model's tests show it self-quenching on a
       passive load. ``benches/function.sp`` fires a second avalanche halfway through the
       reset pulse, which starts a new quench and re-arms at every corner on the schematic (rows
       function_recharge_avalanche_quench and function_recharge_avalanche_rearmed). ``benches/deadtime.sp``
       fires avalanches at 25, 50 and 75 % of the reset pulse at both excess biases, and each
       starts a new quench and re-arms at every corner (rows deadtime_recharge_quench_* and
       deadtime_recharge_rearmed_*).
   * - R5
     - The prediction band cannot catch a sizer that reads ff tables for ss.
     - ff over ss gives ratios of 0.73 to 1.3 for latency, jitter, dead time and armed
       current, all inside 0.7 to 1.4.
     - major
     - Predict the discriminator delay too, re-predict the committed design point with
       ``kotsa predict``, and compare one table lookup per device and corner with a direct
       operating point.
     - ``make check-tables`` compares an on point and an off point per device and corner with
       a direct ngspice operating point within 1 %, and the gate and drain capacitance with an
       AC run within 10 %. The rest is not built (pending ``kotsa:check-prediction``,
       ``kotsa:fault:sizer_ff_for_ss``).
   * - R6
     - The noise-source check decides on the update step, not on the sizing.
     - Against the band integral, spot sizing gives 1.77 at a 10 ps step and 1.00 at 2 ps.
     - major
     - Compare the transient RMS at the discriminator output with the ``.noise`` output
       integral over the same band, with the step at 2 ps or less.
     - ``make check-noise`` compares the two over 1 to 10 GHz at tt and ss_cold, ratios 1.003 and
       0.992 (``doc/jitter_bench.md``).
   * - R7
     - CI runs past 60 minutes on 2 cores.
     - 157 bench runs and six faults, with one jitter run of 16 long avalanches taking
       2.7 minutes.
     - critical
     - Jitter over 64 short windows in one run, and a budget in CPU-minutes with the time of
       each stage printed.
     - ``.ci/run`` prints the time of each stage. The jitter bench runs 64 windows of under 1 ns
       in one ngspice run, but each run takes 90 to 170 s of CPU against the plan's minute, and
       the whole sign-off took 64 CPU-minutes against the plan's 47 (``doc/block_benches.md``).
   * - R8
     - The level shifters lack headroom at ss and -20 C.
     - A thick NMOS at a 1.08 V gate carries 9 to 10 uA/um against 132 to 152 uA/um for the
       thick PMOS, so a 2 um pull-down never flips.
     - major
     - A flip condition and edge delays in the sizer from ss, -20 C tables, critical
       transitions on the NMOS-driven edge, and LVT pull-downs under a cascode allowed.
     - ``make check-tables`` prints the two currents from the tables at ss_cold, L 0.5 um and
       3.3 V on the drain: 10.4 uA/um for the thick NMOS at a 1.08 V gate against 153 uA/um for
       the thick PMOS at 3.3 V, a ratio of 14.7. ``make size`` holds a flip ratio of at least 2 at every
       corner, and ``tests/test_sizing.py`` rejects a shifter of one pull-down finger against four
       latch fingers. The level shifters' bench holds every edge under 0.45 ns at every corner on the
       schematic (``doc/cell_benches.md``).
   * - R9
     - The leakage budgets miss the off current of pfet_01v8_lvt at L = 0.35 um.
     - A 0.42/0.35 um device leaks 2.4 nA at tt and 27 C and 250 nA at ff and 85 C.
     - major
     - PMOS off the timing path at L of 1 um or more, and leakage summed device by device
       from the tables.
     - The anode stage has no thin-oxide PMOS. ``make check-tables`` prints the off current of
       a 0.42 um pfet_01v8_lvt from the tables, 2.44 nA at L 0.35 um and 0.0045 nA at 1 um at
       tt, 27 C and 1.2 V, and 267 nA and 1.93 nA at ff_hot, and compares one off point per
       device and corner with a direct run. ``make size`` sums the leakage device by device
       in the armed and sleep currents, and keeps every PMOS off the timing path at 1 um or more.
       ``benches/current.sp`` gives 9.26 uA armed at ff_hot and 23.0 nA asleep at tt on the
       schematic, see finding F8.
   * - R10
     - The power-down fault cannot be seen with an ideal bias source.
     - An ideal 1 uA ``ibias`` keeps flowing in sleep and drives the pin to 7.8 V.
     - major
     - The bench feeds ``ibias`` from a PMOS mirror, and currents are counted at the block's
       own pins.
     - Every block bench feeds ``ibias`` from the mirror. ``make check-sleep`` holds the pin's
       current and the whole sleep current at tt under 100 nA, and catches the fault
       powerdown_stuck_on, which leaves the power-down gate conducting.
   * - R11
     - A predicted miss in the sizer stops CI before sign-off.
     - The best trial predicts 510 ps at ss_cold, and ``make size`` exits 1.
     - major
     - The sizer prints the miss, writes its best point and exits 0. It exits non-zero only on
       missing or garbled input or a crash.
     - ``make size`` prints every miss with the best value any trial reached, writes its best
       point and exits 0; ``tests/test_sizing.py`` gives it a latency limit of 1 ps and checks
       the printed miss, the exit code and the unchanged limit.
   * - R12
     - A 16-sample jitter estimate is too noisy for its band.
     - 16 samples give about 18 % error on the RMS.
     - minor
     - 64 windows, about 9 % error.
     - ``benches/jitter.sp`` runs 64 windows, and its row jitter_distinct_crossings fails when two
       windows repeat a crossing.

Second review
-------------

These cases were found by reading the plan. Each held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 5 22 26 8 22 17

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - No row checks that the block quenches the diode or holds it off.
     - With a 2 ns hold-off at ``dt`` = 7, the quench request ends before the anode reaches
       vq. The bench avalanche still stops by itself near Vex, recharge follows and the dead
       time reads about 6.4 ns, so every row passes without a hold-off. Codes 0 to 6 are never
       measured.
     - major
     - Own rows at every corner and excess bias for the least time the anode stays within
       0.1 V of vq at ``dt`` = 7, and for a hold-off that lengthens at each code from 7 to 0.
     - The hold-off timer's bench holds holdoff_step, least 15.5 % at ss_cold on the schematic.
       ``benches/deadtime.sp`` holds quench_hold, least 5.03 ns at ff_hot on the schematic.
   * - S2
     - The dead-time figure ends while the reset switch still blocks detection.
     - An avalanche that arrives while the reset switch conducts holds the anode at
       Vex Ron / (Ron + Rd) until the one-shot ends, so the block is not armed although the
       anode is below 10 % of Vex.
     - major
     - End the dead time at the earliest instant from which a second avalanche gives a
       latency within its row and a full hold-off. The 20 ns limit stays.
     - The anode stage bench prints ``reset_hold_v`` for that state, 0.54 to 0.78 V at
       Vex 2 V and 0.95 to 1.38 V at Vex 3 V after extraction, so whether ``out`` rises
       depends on the discriminator threshold. The functional bench's avalanche halfway through the
       reset pulse starts a new quench and re-arms at every corner. ``benches/deadtime.sp`` fires a
       second avalanche at the dead time's end: its latency is at most 465 ps, its quench hold
       equals the first, and the block re-arms at every condition (rows deadtime_rearm_*).
   * - S3
     - Thin-oxide pull-downs in the level shifters can exceed 1.8 V with nothing measuring
       them.
     - An nfet_01v8_lvt pull-down under a native cascode whose gate is at vdd, with its latch
       node at vq, sits above 1.8 V at ff and 85 C.
     - major
     - The 1.8 V own row extends to the drain of every thin-oxide device below a cascode, in
       the armed, hold-off and sleep states at every corner.
     - ``tests/test_review_cases.py`` runs that connection and finds the drain above 1.8 V at
       ff and 85 C and below it at tt and at ss and -20 C. With the cascode gates at vcas, the level
       shifters' bench holds the row, worst 1.560 V at ss_hot on the schematic.

Findings on landed cells
------------------------

These were found by probing cells after they landed.

.. list-table::
   :header-rows: 1
   :widths: 5 22 26 8 22 17

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - The parked sense node of ``anode_stage`` floats, so anode_sense_max depends on gmin.
     - On the extracted stage with vcas at 0.8 V, Vex 2 V and nothing on the sense node, the
       parked level at gmin 1e-12, 1e-15 and 1e-18 was 1.402, 1.513 and 1.514 V at ss_hot,
       1.540, 1.658 and 1.659 V at ff_hot, and 1.293, 1.467 and 1.615 V at ff_cold, still
       rising at -20 C. At sf_hot it reached 1.672 V at 1e-15 against the 1.557 V the row
       reported at the default.
     - major
     - An always-on thick PMOS pull-up from vdd, 1 x 1.5/4 um with its gate at vss, holds the
       parked sense node at vdd. The configuration sets gmin to 1e-15, and the anode bench
       repeats its transient at 1e-18 and prints the change, held by the own row
       anode_sense_convergence at most 10 mV. Every later bench that prints a sense-node or
       thin-oxide drain figure judges it at a gmin where it has converged in the same way.
     - Rows anode_sense_max (1.322 V at ff_hot) and anode_sense_convergence (at most
       0.005 mV) after extraction. ``tests/test_sense_convergence.py`` runs the bench on the
       design and on ``tests/cases/anode_stage_floating.spice``, the stage without the
       pull-up, which moves 160 mV at ff_cold and fails.
   * - F2
     - The block's armed flag rose before vcas, so ``out`` rose with no avalanche.
     - In the functional bench at tt, the wake pulse ended 5.6 ns after ``en`` rose, while vcas
       was still low. The cascode did not yet conduct, and the pull-up held the sense node at vdd.
       ``out`` rose at 16 ns and a full hold-off followed.
     - major
     - The wake pulse waits for vcas to pass a unit inverter's threshold. The enable equation adds
       the bias wake-up and the pulse's path.
     - ``benches/function.sp``, row function_out_before_armed_ratio, under 0.7 % of vdd at
       every corner on the schematic.
   * - F3
     - The control's unit gates are too slow for the dead-time and enable rows at ss.
     - On the schematic at ss_cold and Vex 3 V, the block re-armed 21.4 ns after the onset and its
       armed flag rose 53.3 ns after ``en``. With a unit PMOS of 1 um each control edge took 0.5 to
       1 ns, and the path from the expiry to the reset switch crossed seven of them.
     - major
     - The quench is released on the timer's expiry through ``hold_b``, gates on the dead-time path
       take a PMOS of 0.5 um and a drive of two to four unit gates on heavy nets, and the edge
       equation takes each net's own driver. The delay chains and the gates off that path keep 1 um.
     - The functional bench re-arms the anode 13.2 ns after the onset at ss_cold and raises its armed
       flag 31.6 ns after ``en`` on the schematic. On the present point the dead-time bench gives 19.50 ns and the enable bench 39.4 ns at ss_cold
       (``doc/block_benches.md``).
   * - F4
     - The reset switch turned on before the quench switch was off.
     - On the schematic at ss_cold, with the recharge phase started from the expiry in parallel with the
       quench release, the reset gate crossed vq / 2 0.55 ns before the quench gate did, so vq drove
       the anode while the reset switch pulled it to vss.
     - major
     - The recharge phase's NAND3 takes ``quench_off`` in place of ``en``, so the reset pulse can only
       start after the quench release's logic edge, and both switch gates rise through the same
       shifter cell.
     - Rows function_break (least 0.35 ns at ff_cold) and function_wake_break, at the wake-up, in
       ``benches/function.sp``; the sizer's check break_before_make.
   * - F5
     - A slow discriminator release made the block quench again after every avalanche.
     - A design point with a single 0.42/1 um input PMOS in the discriminator left ``detect`` high when
       the reset pulse ended at tt. The control took it for a new avalanche, so ``out`` never fell and
       the block quenched every 10 ns.
     - major
     - The recharge phase now clears the armed flag, and the discriminator's armed PMOS, sized by the
       search at 0.35 um, lifts ``detect_b`` with the input stack cut off, so the release no longer
       waits for the sense node to fall. The flag is set again one inverter before the reset pulse
       ends. The sizer's check detect_release holds that instant after ``detect`` has fallen and after
       the anode has fallen below the threshold, and its check reset_pulse holds the pulse's end at
       least 0.5 ns after the recharge, at every corner.
     - The sizer's checks, the functional bench's rows function_rearmed and function_out_edges, and
       the dead-time bench's row deadtime_recharge_rearm.
   * - F6
     - The gated bias misses its 20 ns wake-up budget.
     - In the bias cell's bench the wake-up takes 19.9 to 27.9 ns on the present point, and took 37.7
       to 47.8 ns on an earlier one, because 1 uA charges the mirror gates on nbias before vcas follows.
     - major
     - Open. ``doc/bias_wakeup_study.md`` records five attempts. A self-timed kick, which boosts the
       vcas mirror and kicks nbias from vdd until vcas passes an inverter's threshold, woke in 10.3 to
       14.4 ns on the earlier point. It is not yet in the design point or the sizer's equations.
     - Pending ``quench_frontend:spec:bias_*``.
   * - F7
     - Nothing set the shifter latches in sleep.
     - ``en`` falling in the reset pulse left both switches on at ss_cold, 864 uA from vq.
     - major
     - A park branch in each shifter, and the quench waits for ``en_stretched``.
     - Rows ``function_sleep_entry_*``.
   * - F8
     - The vcas detector's PMOS conducts while armed.
     - The current bench gave 11.57 uA armed at ff_hot against a predicted 9.34 uA. The
       inverter that watches vcas has its PMOS gate at vcas, 0.8 V at ff_hot, so with 1.32 V
       on its source the PMOS carries 1.8 uA through the NMOS. The switch-level leakage took
       vcas for a logic 1.
     - major
     - The armed leakage takes that PMOS at vdd - vcas. The detector's PMOS is one 0.42/2 um
       finger, and its NMOS has four fingers so that the wake pulse still starts early. The
       search starts from a point with vcas's mirror and diode cut to two and one fingers, and
       vcas is solved where the mirror's PMOS meets the diode, which also brought the armed
       current at ss_cold from 0.61 to 0.83 of its prediction.
     - ``benches/current.sp``, 9.26 uA at ff_hot on the schematic; ``tests/test_sizing.py``
       sets the crowbar current beside the tables.
   * - F9
     - An avalanche at the armed instant waited for the armed flag.
     - At ss_cold the armed flag rose 0.09 to 0.14 ns after the instant the figure calls armed,
       so the enable bench's avalanche there gave 692 to 762 ps. A point with a 0.42/1 um input
       PMOS and a reset pulse of ten stages also quenched again after each avalanche at ff,
       as in F5, because the release equation took the sense node at vss at the recharged
       instant.
     - major
     - The release equation starts from the recharged anode's level, and the sizer lengthened the
       reset pulse. The vcas detector's four NMOS fingers start the wake pulse earlier, so the
       flag is up before the bias settles.
     - Rows enable_latency (475.7 ps at ss_cold) and function_out_edges; the sizer's check
       detect_release.
   * - F10
     - The quench shifter's thin-oxide drain spikes above 1.8 V when its gate rises.
     - At fs_cold the off pull-down's drain rests at 1.48 V. As its gate rises, the gate-drain
       capacitance lifts the drain by 0.3 V for 60 to 300 ps before the device conducts: 1.803 V
       in the current bench and 1.823 V in the dead-time bench. The level shifters' bench judges
       states only and gave 1.578 V.
     - major
     - Open. In a scratch run of the supply bench at fs_cold, twenty cascode fingers brought the
       spike to 1.74 V, three pull-down fingers to 1.76 V and both together to 1.68 V. The drain
       equation gives the resting level only.
     - Rows thin_oxide_drain_max_current and thin_oxide_drain_max_deadtime, missed (pending
       ``quench_frontend:spec:thin_oxide_drain_max*``).
   * - F11
     - The sizer's latency shift is a third of the simulated one, and its dead time 0.73 of it.
     - At tt the latency moves by 8.8 ps per 100 mV in the supply bench and by 9.5 ps in static
       runs at 1.1 and 1.3 V, against 1.4 ps predicted. At ss_cold the dead time is 19.5 ns against
       14.2 ns predicted, the hold-off 1.31 times its equation.
     - major
     - The latency shift's causes are found and its equation replaced. The output stage counted
       its NMOS's current while ``out`` sat at vss, the sense node's slowing past the threshold and
       vcas's lift were missing, and the step moves the idle anode and vcas before the avalanche.
       The supply bench also ran at too coarse a step and now runs at 5 ps. The shift is now 1.09
       of its prediction at ss_cold and 1.28 at tt, Vex 2 V. The dead time's causes are found too.
       Each control gate answers the wave its input gives it, since the LVT gates switch only near
       the far rail, its loads follow the net's level and the drain's share of the channel charge,
       and the hold-off takes the start edge's full charge, the kick's recovery, a comparator
       stepped on its moving input and the current the periphery mirror delivers through the
       power-down gate. Dead time, quench hold and hold-off lie within 0.85 to 1.15 of their
       benches at tt and ss_cold.
     - ``tests/test_block_benches.py`` holds the latency shift within 0.85 to 1.15 at ss_cold and
       keeps tt as a listed miss; ``tests/test_deadtime_bench.py`` and
       ``tests/test_holdoff_bench.py`` hold the dead time, the quench hold and the hold-off;
       ``doc/block_benches.md``, section Latency shift, gives the shift's evidence.
   * - F12
     - With the layout's wire estimate, no point of the search holds the latency, the enable time
       or the sense lag.
     - The estimate puts 0.5 fF and 0.5 fF for each gate on a net inside a cell, 3 fF and 1 fF for
       each gate on a net between cells, and the drains' junctions on every cell but the anode
       stage. On the committed point it adds 140 ps to the latency, 4.4 ns to the dead time and
       17 ns to the enable time at ss_cold, Vex 2 V. The search's best trial reached 566.9 ps of
       latency, 46.93 ns of enable time and 44.5 ps of sense lag against margins of 450 ps, 45 ns
       and 36 ps. A probe with 1 fF on each net inside a cell and 5 fF between cells gave 548.4 ps
       of latency in the latency bench at ss_cold, Vex 2 V, against 532.2 ps predicted with that
       wire.
     - major
     - Open. The search holds each binding row on the schematic as well, where sign-off judges it
       until the block is drawn, and ranks rows that no trial held after the others. The
       discriminator's output PMOS, which the latency needs, and the vcas mirror, which the enable
       time needs, both draw from the armed current at ff_hot; the discriminator repair and the
       bias wake-up repair take these rows up. After the discriminator repair (findings F13 and
       F14) the search keeps the latency 14 % inside its limit on the schematic, and with the wire
       estimate it still predicts 556.6 ps.
     - ``make size`` prints the three misses; ``tests/test_wiring.py`` holds the probe within 0.85
       to 1.15 for latency and dead time.
   * - F13
     - The sense pull-up drew a seventh of the armed current, which the discriminator's output PMOS
       needed.
     - At ff_hot the always-on pull-up carried 1.36 uA through the cascode into the keeper, and the
       output PMOS at 0.35 um leaked 2.14 uA of the equations' 8.95 uA. On the committed point eleven
       output fingers and an armed NMOS of 32 fingers, in place of eight and ten, give 438.3 ps of
       latency at ss_cold, Vex 2 V, against 459.5 ps before, and 8.66 uA at ff_hot, in the signoff run
       of the design point from make size on commit d284eb9.
     - major
     - A NOR of the control, on the disarmed latch and ``detect``, turns the pull-up off in the armed
       idle state only. It still holds the sense node in the hold-off, in the recharge and in sleep.
       With the pull-up on the armed flag alone, off in the hold-off too, the sense node reached
       1.76 V in the dead-time bench at ff_cold and moved by 35 mV with gmin.
     - Rows armed_current, latency, sense_max_deadtime and deadtime_sense_convergence.
   * - F14
     - The netlists simulated each multi-finger device's mismatch as that of one finger.
     - The netlists wrote a device's fingers as the instance's m, which copies one draw of the
       model's subcircuit, and left the model's mult at 1, which the PDK's mismatch term divides by.
       150 input NMOS of five fingers and 150 of one gave 14.5 and 13.1 mV of threshold sigma.
     - major
     - The netlists write the fingers as mult too, so the draw's sigma falls with the square root of
       the fingers, as for independent fingers. netgen's sky130 set-up drops mult before it compares.
       The latency's sigma at ss_cold, Vex 2 V, fell from 18.7 to 9.1 ps on the same point.
     - ``tests/test_spread.py`` holds the sigma of a device's fingers and of one finger against the
       model's constant; row latency_3sigma_slow.
   * - F15
     - The reset pulse outlasts the recharge by 3 ns at ss_cold.
     - The pulse comes from a chain of unit inverters with 1 um PMOS, whose delay the device tables
       put 3.5 times longer at ss_cold than at ff_hot, while the reset switch, driven from vq, carries
       within 11 % of the same current at both. The search sizes the chain for its 0.5 ns margin at
       ff_hot, so at ss_cold, Vex 2 V, the dead-time bench ended the pulse 3.2 ns after the anode
       was recharged.
     - minor
     - Open. A delay that follows the reset switch rather than a PMOS, such as a stage that
       discharges a capacitor through a mirror of nbias as the hold-off timer does, would take most
       of it back at ss_cold. The dead time keeps 25 % there on the schematic.
     - Row dead_time; the sizer's check reset_pulse.
   * - F16
     - At code 0 and 85 C the hold-off rested on the precharge PMOS's leakage.
     - Four 0.42/0.35 um fingers leaked about one leg's current.
     - major
     - Eight fingers at 1 um (R9).
     - Row holdoff_code0_mismatch.
