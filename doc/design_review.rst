Design review
=============

The plan went through a design review before any circuit was drawn, in which each case was worked
by arithmetic from the kit's model cards. Nine findings changed it. The table carries each one
forward with the run that now shows the fix, and a case found later (O1). Unless a row names
another command, its figures come from the whole `signoff run signoff/umabias.toml` on the
schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - R1
     - An NMOS-input OTA cannot pull ``vb`` about 0.3 V below the collectors at the fast corner,
       so the loop cannot close there.
     - serious
     - PMOS input pair in weak inversion, its VSG below the loads' VSG.
     - ``calibrate`` and ``loop`` at all three corners. At the fast corner the loop closes with
       ``vb`` at 0.657 V under collectors at 0.755 V, calibrates to code 11 and has 68 degrees of
       phase margin.
   * - R2
     - At the slow corner the ramp ends exactly at 1.14 V, so a release at that level rests on a
       floating-point equality.
     - serious
     - Reset is released at t0, when the programmed ramp passes 1.14 V, by the bench's own timing.
     - ``calibrate`` at the slow corner gives 36 cycles.
   * - R3
     - One Q1 against eight Q2 gives the untrimmed current about 5% sigma, and the old span left
       too little range at both ends.
     - serious
     - Two Q1 and sixteen Q2 units, OTA offset near 1 mV sigma, span about 0.67 to 1.41 of
       nominal at the typical corner.
     - ``trim`` with 30 samples at the slow corner (``reach_weak``, ``reach_strong``,
       ``untrimmed``). The same run at the fast corner is not made yet and is on the pending list.
   * - R4
     - Equal bypass switches make the carry steps larger where the slow corner trims.
     - serious
     - Bit i's switch is 2^(5-i) copies of one device, so its on-resistance scales with its
       segment. The comparator trips about 4 mV below ``vref``.
     - ``trim`` prints the largest and smallest step. At the typical corner without mismatch
       (``signoff sim signoff/umabias.toml trim --corner typical --samples 0``) they are 1.74%
       and 0.85%, the ratio of the end resistances, with no carry step standing out.
   * - R5
     - A comparator sized for exactly 2.0 mV sigma fails the 30-sample row about half the time.
     - serious
     - Sized for about 1.1 mV to 1.5 mV sigma.
     - ``comparator`` with 30 samples at the slow corner.
   * - R6
     - Kickback through the 5 kohm pin moves the trip by several mV while a stiff ``vref``
       recovers at once.
     - serious
     - Equal on-chip RC at each comparator input, ``vref`` onto a 5 pF pad, and the comparator
       bench behind the same sources as ``calibrate``.
     - ``comparator`` prints the offset behind the real sources and behind 1 ohm sources. In
       ``signoff sim signoff/umabias.toml comparator`` at the three corners they differ by
       0.6 mV to 0.8 mV (-4.09 mV against -3.41 mV at typical).
   * - R7
     - Two cycles of settling leave 2% to 3% of a step before the strobe.
     - minor
     - Three settling cycles and one strobe a bit, a loop of at least 2 MHz at the slow corner.
     - ``loop`` gives 2.41 MHz at the slow corner, and the ``calibrate`` waveform settles before
       each strobe (``doc/calibrate_typical.png``).
   * - R8
     - Switching the replica's cascode gate off disturbs ``nbias`` on the edge that raises
       ``done``.
     - minor
     - Replica off with the final code, two cycles of wait, then ``done``.
     - ``calibrate`` reads the outputs from one cycle after ``done``. The dip at the switch-off is
       visible in the waveform and is over before ``done``.
   * - R9
     - The worst of 240 outputs was budgeted at 2.3 sigma instead of about 2.8 sigma.
     - minor
     - Budget recomputed with the fixes above.
     - ``trim`` with 30 samples at the slow corner (``trim_mismatch``).
   * - O1
     - Slow devices calibrated at 0 C and 1.14 V carry about 1.32 times the current at 85 C,
       which raises the sinks' saturation voltage while the output must hold 1% from 0.5 V.
     - serious
     - Sinks with 40 um by 2 um cascodes and bottom drains near 0.33 V when hot. The ``output``
       bench finds the 0 C code at each process corner and prints the worse of 0 C and 85 C.
     - ``output`` at the three corners, and the project row ``load_regulation_hot`` at the slow
       corner.

   * - R10
     - At ss with bcs passives and HBTs, 85 C and 1.14 V, a second state held with c1 at 26 mV,
       Q1 saturated, ``vb`` at 0.754 V and an output of 477 uA.
     - serious
     - The OTA's tail takes its gate from c2 instead of c1, so it no longer grows when c1
       collapses. A sweep of ``vb`` at 48 combinations of the ranges shows one state only.
     - The ``recovery`` bench and its project row at every corner and at the project's own
       corner ``crossing`` (ss, bcs passives and HBTs, 1.14 V, 85 C), where every row runs.
   * - R11
     - DC benches that stop or converge only through ngspice's transient fallback can report a
       figure from a wrong state, or stop in a mismatch sample that the fixed seeds miss.
     - serious
     - The fallback is off in every simulation. Every DC and AC analysis is seeded at every node
       from a start-up transient, and ``tempco`` and ``output`` check the solved state against
       it. ``trim`` restarts a stopped sweep from a fresh start-up.
     - ``tempco``, ``output``, ``loop`` and ``trim`` in the whole run. ``trim`` with 30 samples
       at the slow and fast corners with the default seed and with ``--seed 7``
       (``signoff sim signoff/umabias.toml trim --corner slow --samples 30 --seed 7``, schematic
       core) converged in all 120 samples.
   * - R12
     - The start-up overshoots (about 150 uA at the outputs at typical, 42% in the core at ss and
       1.32 V), and no row limits it.
     - minor
     - None. The overshoot is recorded so that the datasheet can state it.
     - ``startup`` prints ``overshoot_pct`` at every corner, and ``doc/crossings.rst`` at every
       crossing.
   * - R13
     - On a second draw the fast corner's output at code 0 reached 98.6 uA, 1.4% inside the span,
       while the slow corner kept 7% at code 63.
     - serious
     - The fixed part of the emitter resistor grew by 2 R_u (3.6%), and the reset code moved from
       40 to 42.
     - The project row ``reach_weak_fast`` (``trim`` with 30 samples at the fast corner). With
       the schematic core the worst margins were 2.7% at code 0 (fast) and 2.5% at code 63
       (slow) over two draws of 30 samples.


Review of the line-regulation change
------------------------------------

The cascode on the copy MP3 and the OTA pair's well on the supply went through the same review.
The reviewer read the specification, the plan and the two changed netlists, and ran short ngspice
decks of their own on the schematic core (which gave the same DC current as the extracted core at
the slow corner, 100.820 uA at code 57). No second state, failed start-up or stability problem
was found. Recovery from the zero, the collapsed and a dead-mirror state, 1 us ramps at eight
corners, phase margins from 73 to 79 degrees at codes 0, 42 and 63, and the supply current were
found sound.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - R14
     - The benches drive the trim switches from their own fixed 1.2 V rail. With the drivers on
       ``vdd`` the switches' on-resistance moves with the supply, and line regulation at the slow
       corner reads 0.97% at code 57 and 1.09% at code 63, and 1.11% at ss, wcs, 85 C and code 63.
     - serious where the logic shares the analog rail
     - The switches are driven inside the macro (``umabias_trimdrive``) from a rail of two NMOS
       diodes fed by half the core current, 0.73 V (fast) to 0.93 V (slow), which does not follow
       the supply. Every bench drives the trim inputs from kit buffers on ``vdd``, and the
       ``output`` bench reads the line change at code 0, at the code found at 0 C and at code 63,
       each at 0 C and 85 C.
     - ``output`` at every corner: worst of the three codes 0.64% (typical), 0.66% (slow), 0.64%
       (fast) and 0.71% (crossing), all at code 63, from ``signoff sim signoff/umabias.toml
       output`` at commit 0056c79.
   * - R15
     - The OTA's tail sits 14 to 18 mV short of its saturation voltage at every corner and carries
       about 5% less than its quarter share (3.93 uA against 4.13 uA at slow).
     - minor
     - The comment beside the tail now says so. The loop's phase margin and the offset budget hold.
     - ``loop`` and ``trim`` in the whole run.
   * - R16
     - Hot at ss the cascode gate's sink is in triode, so ``pcas`` follows the supply only about
       70% of the way, and the cascode keeps 47 mV of margin at the crossing (23 mV at ss, wcs,
       85 C, code 63).
     - minor
     - The sink mirrors a diode of its own (12 um by 8 um at 1.9 uA) instead of taking its gate
       from ``ncas``, so it runs under 0.2 V of overdrive. A shorter sink (L = 3 um) doubled its
       current and made ``pcas`` follow less (59 mV of 180 mV), so it was not used.
     - At the crossing and 1.14 V, ``pcas`` follows 160 mV of the supply's 180 mV at code 63. The
       sink keeps 80 mV above its saturation voltage at the code found at 0 C (44) and 187 mV at
       code 0, and reaches its edge (1 mV) at code 63, from operating points of the ``output``
       bench's decks at commit 0056c79.
   * - R17
     - The copy now runs with less voltage across it, so code 63 at the slow corner gives 1.3%
       less current (111.1 uA), about 2.8 sigma above the target.
     - minor
     - None. The 30-sample run keeps every sample at or above 101.8 uA.
     - ``trim`` with 30 samples at the slow corner (``reach_strong``).
   * - R18
     - The core's start-up overshoot on a 1 us ramp reaches 106% at ss, 1.32 V, 0 C and 81% at
       ff, wcs, 1.32 V, 0 C, in the reviewer's decks.
     - minor
     - None. The datasheet states the overshoot.
     - ``startup`` at every corner and ``doc/crossings.rst`` at every crossing.

Every finding has a run at every corner where its bench runs. The crossings of the ranges are
recorded in ``doc/crossings.rst``, once from commit 40c0968, before the changes below, and
again from commit 099a27a, with the isolated legs.


Review of the switch drive and the pin-fault flag
-------------------------------------------------

A review then used the macro as a lane tile would: its logic on the analog rail, every code a die
can land on, the pin open or shorted, a resistor off its value, ripple on the supply and a lane
switched off. Its findings R19 to R23 are below with their fixes. The switch drive, the copy
cascode's new bias and the longer OTA pair then went through a review of their own, with decks on
the extracted core. It found R25 to R27 and found the following sound: the switch gates recharge
within 0.05% of the final output 500 ns after a code change (0.006% at 750 ns), ``vhigh`` moves
1 mV to 8 mV over the supply range, its source keeps at least 0.21 V of VSD, start-up from 1 us
and 100 us ramps with ``vhigh`` at zero shows no second or stuck state, and the loop keeps 58.8
degrees of phase margin at the crossing and code 63 (68.1 at slow, 61.6 at fast), its thinnest
case.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - R19
     - The off-chip resistor open or shorted: the search saturates silently. With the pin open
       every decision says "too high" and the code ends at 0 (64.6 uA at typical, 53.1 uA at
       slow). With the pin shorted to its 1.2 V reference the code ends at 63 (135.1 uA at
       typical, 181.4 uA at fast). ``done`` rises at the same time as in a good run.
     - serious
     - ``umabias_sar`` raises a new output ``cal_fail`` with ``done`` when the kept code is 63, or
       when the kept code is 0 and code 0, strobed once more after two settling cycles, is still
       too high. The reset code is then held and the replica is off. The check costs three
       cycles, and only when code 0 is kept (39 to 40 cycles against 40).
     - ``pin_fault`` at typical (pin open and pin shorted to 1.2 V). The logic bench's cases
       with the pin open, shorted to 1.2 V and to ground, and beyond and inside each end of the
       range. The Icarus reset test with every decision high and every decision low. Project rows
       on ``calibrate.cal_fail`` at every corner and on ``trim.cal_fail`` over 30 samples at slow
       and at fast show that no good die flags.
   * - R20
     - The calibration is as good as the resistor and the difference of its two references. At
       5.25 kohm the code ends at 39 with the outputs 4.35% low. Each 1% of resistor or 5 mV of
       reference difference is 1% of output, mismatch and offset already take up to 1.9% of the
       3%, and the datasheet stated no tolerance for either.
     - serious
     - The datasheet's error budget gives every term and what the board must supply.
     - The ``trim`` runs at slow and fast and the ``comparator`` run, in the CI run.
   * - R21
     - Ripple on ``vdd`` near the loop's unity-gain frequency (about 3 MHz) reaches every output
       at up to 17 uA/V, so 50 mV there moves the outputs by up to about 0.97% (slow).
     - minor
     - None in the circuit. The datasheet states the sensitivity and the filtering the rail
       needs.
     - ``signoff sim signoff/umabias.toml psrr --corner typical,slow,fast,crossing`` at commit
       6d557c2 (no row; the CI run leaves the bench out).
   * - R22
     - A lane whose pair turns off pulls its output to ground. ``ncas`` swings and the other
       outputs move by up to 11.6% (fast) and take up to 0.92 us to settle within 0.1%.
     - minor
     - None. On the core of the earlier ``lane_step`` runs, before the switch drive and the
       longer OTA pair, a 1.9 pF MIM capacitor on ``ncas`` shortened the settling at typical
       (0.52 us to 0.31 us) and fast (0.64 us to 0.52 us) but lengthened it at slow (0.85 us to
       0.93 us), where the 5 uA leg's recharge of ``ncas`` sets the tail, so it was not kept.
       The datasheet states the step.
     - ``signoff sim signoff/umabias.toml lane_step --corner typical,slow,fast,crossing`` at
       commit 6d557c2 (no row; the CI run leaves the bench out).
   * - R23
     - A reset drops the code to the reset code until the search ends again, a supply hovering
       near 1.14 V could restart the search again and again, and a clock that stops mid-search
       leaves the replica drawing current with ``done`` low. The datasheet said none of this.
     - minor
     - The datasheet states the three and asks for a supply monitor with hysteresis below
       1.14 V.
     - The Icarus reset test (reset in every state and after ``done``) and the logic bench's
       resets in the middle of the search.
   * - R24
     - The model's series term ``r_sw`` fitted to -50.5 ohm at typical, with eta at 1.11, which
       no resistor or switch gives.
     - minor
     - eta, V_os and the pair's own resistance come from a run of the npn pair alone. R_E is the
       drawn string less a switch residue r_0 per code step, and the OTA's branch skew and the
       mirror's temperature drift have terms of their own.
     - ``model`` at every corner in the CI run. r_0 is 0.75 ohm to 0.88 ohm across the corners.
   * - R25
     - With the first switch rail (three weak-inversion diodes), ``vhigh`` fell to 0.54 V at the
       fast corner. The MSB's switch sits highest in the string and lost more overdrive than the
       others, so the step from code 31 to 32 fell to 0.021% against 1.0% around it, and the
       ``model`` bench stopped on it.
     - serious
     - Two diodes in moderate inversion, 0.73 V at the fast corner. With the rail held by a
       source in a test deck, that step was 97% of a code at 0.7 V.
     - ``model`` and ``trim`` at the fast corner in the CI run.
   * - R26
     - The longer OTA pair puts about four times the gate area on c1 and c2, and the start-up
       overshoot of the core current grew from 80% to 138% at slow, and from 106% to 186% at ss,
       wcs, 1.32 V, 0 C, in the review's decks. With the old pair and the other changes kept, it
       was 80% at slow.
     - minor
     - None. The pair halves the OTA's offset drift with the supply at high codes, which line
       regulation at code 63 needs, and the outputs are not valid before ``done``. The datasheet
       states the overshoot.
     - ``startup`` at every corner in the CI run.
   * - R27
     - The weaker gate drive adds switch resistance at the top of the range. In the review's decks
       with the first rail, code 63 at slow gave 110.46 uA, 0.8% less than with the gates on
       ``vdd`` (111.35 uA).
     - minor
     - None. The 30-sample run keeps every sample above 100 uA.
     - ``trim`` with 30 samples at the slow corner (``reach_strong``) in the CI run.

Review of the lane tile's needs and of the plan for the modes
-------------------------------------------------------------

A review of the whole macro with the core extracted, in the tile's conditions, found that the
lanes are not independent, that the macro has no power-down or lane enables fit for a tile, and
that a supply dip could end the search silently wrong (R28 to R32). The plan for the modes was then
reviewed on its own (R33 to R38). R29 and R37 concern the drawn sinks and are carried to them.
"The CI run" below is the run of ``.ci/run`` on a clean clone of commit 0d9cb65, and "the whole
run of 781ede3" a whole ``signoff run signoff/umabias.toml`` of that commit.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - R28
     - One lane moves the others: switching the replica's enable moves out0 by 7.2% at typical,
       and pulling out5 to ground and letting it go moves it by 11.1%. Both shared gate lines
       carry the charge.
     - serious
     - Each leg's bottom and cascode gates behind rhigh strips of about 0.8 Mohm, bypassed while
       ``hold`` is low, with no ``ncas`` capacitors, a keeper on each bottom-gate ground path and
       a stiffer ``nbias`` (the third recorded design, commit e9fe093). The earlier designs and
       the third as first tried were not landed (failure notes, "The isolated legs were not
       landed" and "The third isolated design was not landed either"); the third landed once the
       core's dummy npns were drawn without emitter windows (failure notes, "Dummies without an
       emitter window").
     - ``lane_step`` at every corner in the whole run of 781ede3 (rows ``lane_isolation`` and
       ``replica_switch_off``): the other outputs within 0.57%, 0.41%, 0.89% and 0.88% at
       typical, slow, fast and the crossing, the replica's switch-off within 0.08%.
   * - R30
     - A power-down needs more than a gated core, and releasing every clamp at once overshot the
       outputs by 48%.
     - serious
     - ``umabias_power``: ``c1`` and ``c2`` held at the supply, ``vb`` and ``ncas`` at ground,
       the start-up's pull-down cut, and ``nbias`` released only after a copy of the core current
       has charged a small capacitor. The start-up's injector became narrower, which also brought
       the power-up overshoot of R26 down.
     - ``powerdown`` at every corner in the CI run (rows ``powerdown_supply``,
       ``powerdown_outputs``, ``wake_time``, ``wake_failures``).
   * - R31
     - A supply dip to 0.9 V for 1 us across a strobe keeps that bit, and the search ends on a
       wrong code with ``cal_fail`` low.
     - serious
     - A final check of the found code c: c - 1 must read too low and c + 2 too high, else one
       more search, then the flag.
     - ``calibrate_dip`` at typical in the CI run (rows ``dip_first`` and ``dip_middle``), and the
       logic bench's flipped-decision cases.
   * - R32
     - ``lane_step`` ran at the reset code with the stepped output at 0.504 V, the edge of its
       compliance.
     - minor
     - The bench finds the calibrated code by a sweep and the search's replay, drives every pair's
       gates 50 mV below the rail (tails at 0.52 V to 0.81 V), and steps one lane both ways and the
       replica.
     - ``lane_step`` at every corner in the CI run.
   * - R33
     - An isolation slow enough for a lane event slows every trial code of the search through the
       replica.
     - serious
     - The logic drives ``hold`` low through the search and the wake and raises it two cycles
       after the final code, before the replica switches off. While it is low, each leg's bypass
       joins its gates straight to the shared lines.
     - The logic bench's ``hold`` checks on every search case, and ``calibrate`` at every corner
       in the whole run of 781ede3 (39 cycles and 0.11% to 0.92% after calibration).
   * - R34
     - A lane off with its cascode gate grounded leaks about 0.1 uA at typical.
     - serious
     - A lane off opens its series path, grounds its local gates and pulls its mid node up.
     - ``lane_step`` at every corner in the whole run of 781ede3 (row ``lane_off_current``): 0.89
       nA at typical, 0.76 nA to 1.38 nA at the other corners.
   * - R35
     - A strict final check (c and c + 1) costs 42 edges and fails good dies on the pin's noise.
     - serious
     - The guard band of one code, with three cycles taken from the settling wait at the reset
       code and two-cycle settling for the last two bits and the checks: 39 edges, 40 with the
       clock's phase.
     - ``calibrate`` at every corner in the CI run (``cal_time``), ``sequence`` and the logic bench.
   * - R36
     - ``done`` stays high through a power-down and its wake, and a search restarted by a release
       strobes a replica that is still rising.
     - serious
     - ``pd`` clears the search at once and is released through the reset synchroniser. The code
       and ``cal_fail`` are kept. ``hold`` and ``done`` rise 20 and 21 edges after the release, and
       a power-down before ``done`` restarts the search after the same wait.
     - The logic bench's power-down cases, the Icarus reset test with ``pd`` and ``powerdown``.
   * - R38
     - Code 63 at slow gave as little as 100.58 uA on a second draw, because the switch drive's
       lower rail leaves more switch resistance at the top of the range.
     - serious
     - The fixed part's last unit is seven rppd units in parallel instead of four, which lifts code
       63 by 1.5% at slow and code 0 by 0.7% at fast.
     - ``trim`` with 30 samples at slow and at fast in the CI run (``reach_strong``,
       ``reach_weak_fast``).
   * - R39
     - The datasheet left the release of ``rst_n`` unbounded, though the search takes 39 of the
       40 cycles.
     - minor
     - The tile must release it within one clock period of ``vdd`` passing 1.14 V.
     - ``sequence`` and ``calibrate``, whole run of 781ede3.
