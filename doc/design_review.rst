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
recorded in ``doc/crossings.rst`` (from commit 40c0968, before the changes below).
