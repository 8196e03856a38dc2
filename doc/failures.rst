Design failures
===============

Each note gives what failed, why, and what was changed. Notes are added as failures are met and are
never removed once the design has moved on.

Operating point lost in the HBT thermal node
--------------------------------------------

With the kit's self-heating on, the first operating point of the whole loop often failed. The
thermal node of an npn13G2 received NaN, gmin and source stepping both gave up, and ngspice fell
back on a transient operating point that stopped with "timestep too small". In mismatch runs the
solve also landed on the zero-current state in 2 to 6 of 15 samples. Every core npn now has
``selft=0``. At about 6 uW a unit, self-heating moves the current by 0.13%, well inside the trim
step. The extracted core will not carry that parameter, so the drawn core must solve this again.

Systematic OTA offset from the NMOS mirror
------------------------------------------

The OTA output sits about 0.3 V above its mirror diode, and even a long NMOS of this kit changes
its current by about 8% per volt of VDS. That gave 3 to 7 mV of systematic offset, which is a 2.5%
to 5.5% mismatch between the core branches. The output-side mirror device is now 8% narrower
than the diode side (1.84 um against 2 um at L = 6 um), which leaves +1.3, +0.5 and -0.9 mV at
the slow, typical and fast corners.

Phase margin lost through the tail
----------------------------------

The OTA tail takes its gate from c1, so its current moves about as much as the differential
signal, and that change reaches the output uncancelled above the mirror's pole. With a 10 um
mirror and a 60 um capacitor the margin was 40 to 54 degrees. A 6 um mirror and an 80 um by 80 um
MIM capacitor (about 9.6 pF) on ``vb`` give 69 to 77 degrees.

A false high-current state
--------------------------

While the OTA was sized, mirror-load devices too small to carry the whole tail current let the
operating point settle with c1 collapsed and the core near 100 uA. The chosen sizes do not show
it, and runs started from bad initial conditions recover to 20 uA.

Comparator hysteresis from the SR latch
---------------------------------------

The first comparator hung NAND SR gates directly on the StrongARM latch nodes. Their gate load
depended on the latch state, so equal input devices showed -5 to -9 mV of offset. Equal inverters
now buffer both latch nodes into a NOR SR latch, and equal input devices give about 0.1 mV.

Comparator offset at the slow corner
------------------------------------

A strong tail (4 um by 0.13 um) finished integrating in under a nanosecond, and at the slow corner
a threshold error in the regenerative NMOS reached the input at 0.64 of its size (0.04 at
typical). This was found by putting 10 mV in series with one gate. The sigma was 3.3 to 4.4 mV. A
weak tail (0.5 um by 2 um), a larger regenerative NMOS pair (8 um by 1 um) and long PMOS (2 um by
2 um) bring it to 1.1 to 1.2 mV.

Timestep too small at the pin in the comparator bench
-----------------------------------------------------

With zero-impedance sources on the inputs, the comparator bench stopped with "timestep too small"
at ``rext`` during regeneration at the slow and fast corners. The bench now caps the step at
0.5 ns and its "ideal" sources are 1 ohm. This is a numerical workaround, not a circuit change.

Redirection in ngspice control blocks
-------------------------------------

``>`` and ``<`` inside a ``.control`` block are file redirections, not comparisons. A first bench
wrote its decision quietly into a file named after the vector. The benches use ``gt`` and ``lt``.

vlnggen library name
--------------------

vlnggen names its library after the first source that ends in ``.v``. With ``.sv`` sources it wrote
a library called ``.so``. The Makefile links the sources under a ``.v`` name and passes ``-sv``
and the top module.

trim sweep too slow as separate operating points
------------------------------------------------

The first trim bench ran 64 separate operating points, each needing gmin and source stepping, and
took 6 minutes a sample. One DC sweep of the code, where each point starts from the last, gives the
same currents in 25 seconds.

trim sweep stopped where six bits flip
--------------------------------------

The DC sweep of the code in binary order stopped in one slow-corner sample at the step from 31 to
32, where all six bypass switches change at once: Newton lost the HBTs, and gmin and source
stepping failed too. Spreading that step over half a code did not help. The sweep now visits the
codes in Gray order, so exactly one switch changes between points, and the bench sorts the
results back by code.

Load regulation 2.5% on the first sinks
---------------------------------------

The first sinks had 12 um by 1 um cascodes over a stacked ``ncas`` bias, and the bottom drains sat
at 0.16 V, below the bottom devices' saturation voltage. The short cascode's gain of about 25
could not hide their output conductance, and an output moved 2.5% from 0.5 V to the supply. The
cascodes are now 40 um by 2 um, and ``ncas`` comes from one long diode-connected device, which
puts the bottom drains at 0.25 V cold and 0.33 V hot. Load regulation is now about 0.5%.

Stacked cascode bias drifting with temperature
----------------------------------------------

A diode-connected cascode copy over a bottom device in triode moved the bottom drains from
0.31 V to 0.42 V between 0 C and 85 C, so the cascodes fell into triode at 0.5 V when hot. One
diode-connected device (0.9 um by 3 um at 5 uA) replaced the stack.

Line regulation missed 1%
-------------------------

An output moved 1.50% (typical), 1.77% (slow) and 1.35% (fast) on the schematic, and 1.29%,
1.39%, 1.21% and 1.26% (crossing) with the core extracted, as the supply went from 1.14 V to
1.32 V at a fixed code. About 1% came from the OTA's offset, which fell from 1.13 mV to 0.47 mV
over the sweep because the output-side input device had only about 0.14 V across it at the low
supply. MP3's channel-length modulation added about 0.5% and the trim switches about 0.15%.
Three attempts were made and reverted:

* a PMOS cascode on MP3 biased from ``nbias``, which made a second zero-current state at the slow
  corner (core running, mirror dead);
* a PMOS cascode on MP3 biased from an rppd divider, which followed the supply only 60% of the way
  and made line regulation worse (1.63%);
* longer loads and copy (MP1, MP2 and MP3 at 32 um by 4 um and 64 um by 4 um, tail and bias leg
  scaled), which gave 1.45% and 1.31% at the slow corner and, at 64 um, a loop below 2 MHz.

The fourth attempt meets the limit, with 0.73% (slow), 0.69% (typical), 0.66% (fast) and 0.65%
(crossing) from ``signoff sim signoff/umabias.toml output --samples 0`` on the extracted core.
MP3 gets a wide PMOS cascode whose gate sits a fixed VSG below ``vdd``, from a long diode fed by
an NMOS on ``ncas``, so the bias does not depend on the mirror that it feeds. The OTA's pair has
its well on ``vdd``, which gives the output-side device about 35 mV more. The outputs drop about
1.5% at a given code, and the start-up overshoot of the core rises from 42% to 80% at the slow
corner. Two other ways were dropped after a seeded line sweep at the slow corner: a resistor
lifting the pair's diode-side drain to about ``vb`` (0.72% with an ideal resistor, but it needs
about 20 mV of tracking across the corners) and a PMOS follower in front of ``vb``, whose
operating point failed and which delayed start-up by 4.4 us.

Second analysis landing in a false state
----------------------------------------

In the output bench, an analysis that followed another one sometimes started from a state that is
no DC solution (103.2 uA with c1 - c2 = -1.41 mV at the slow corner, against 99.43 uA and
+1.34 mV). Tighter tolerances did not help, and the cause inside ngspice was not isolated. The
bench resets the circuit before every analysis.

Start-up too slow for the settling wait
---------------------------------------

The first start-up cell sensed ``nbias`` and injected about 4 uA into ``vb``, which carries the
OTA's 9.6 pF. At the slow corner the core stayed at zero current until 2 us after the supply had
reached 1.14 V, then overshot to 127% just as the first strobe came, so bit 5 was rejected and
calibration ended at code 31 with the outputs 25% low. The ``startup`` bench had read the current
only after the ramp had long settled, so it passed. The cell now senses the core through a PMOS
the size of one MP1 finger on ``c1``, against a 0.5 uA pull-down, and drives a 1 um by 0.5 um
injector (30 uA to 37 uA) straight from that node. The core settles within 0.16 us of the supply
passing 1.14 V at every corner, and the bench reads the current at the end of the settling wait.

Injector held on after release
------------------------------

A single 0.15 um by 10 um pull-down in the new start-up sank about 1.4 uA, more than a small sense
device gives at full current. The sense node settled at 0.6 V with the injector still giving
5 uA, and the slow-corner core sat at 23 uA instead of 16.65 uA. Four such devices in series and
a sense of one MP1 finger let the sense node reach the rail, so the injector turns fully off.

Overshoot from a late release
-----------------------------

With a sense device of 1/16 of MP1, the sense only outweighed the pull-down near the final
current, and a 1 us ramp overshot by 118% at the slow corner. A full MP1 finger as the sense and
an injector of half the width bring it to 26%. An inverter pair between the sense node and the
injector gate did not help, because the lag was not in the sense node.

trim sweep points stopping short of the operating point
-------------------------------------------------------

In a few mismatch samples a point of the DC code sweep converged 1% to 3% away from the fresh
operating point of the same code (sample 15 at the slow corner read 74.9 uA at code 34, where a
fresh operating point gives 73.9 uA), so the current was not monotonic in the code. Other
samples stopped with "timestep too small" after a switch flipped, at the first point or in the
middle. Tighter tolerances made more samples fail. The sweep now runs with gmin at 1e-15 and 400
iterations a point, restarts from a fresh operating point where a segment stops (from its other
end where its first point fails), and solves each code next to an out-of-line step once more from
a fresh operating point. All 30 slow-corner samples then give monotonic sweeps.

Resistor taps shorted to vss in the first drawing
-------------------------------------------------

LVS found 28 rppd groups against 8. The tie strip above the resistor row overlapped the top
heads of the units, because the npn array had been placed from its own edge and not from the
resistor's. The tie now sits 0.6 um above the rppd implant, with the array above the tie.

Dummy npn collectors left floating
----------------------------------

The collector straps of the dummy npns stopped 0.03 um short of the Metal1 over the shared
substrate rings, whose lines sit on the cell boundary and not on the ring centre. The straps now
reach past the boundary, so every dummy is shorted and LVS drops it.

Half of MP1 unconnected
-----------------------

The ``c1`` Metal2 line started at the ``c1`` riser and missed the two left MP1 units. It now spans
the whole row of loads.

Implant gaps between rppd units and between load units
------------------------------------------------------

At a 2.5 um pitch the rppd units left 0.1 um to 0.3 um gaps in pSD, EXTBlock and the salicide
block (pSD.b, EXTB.b, EXTB.c and Sal.b). At 2.3 um they merge, with 0.3 um between the poly
bodies. The load units had the same fault in pSD at a 3.2 um pitch, and are now at 3.4 um.

Collector and base stubs too close to the npn's emitter pad
-----------------------------------------------------------

The kit's npn13G2 cell carries its own Metal2 emitter pad, 1.85 um wide. Our collector and base
stubs on Metal2 were 0.215 um and 0.22 um from it, below the 0.24 um that a line wider than
0.39 um needs on Metal2. The kit's DRC deck did not flag it, because the edge of the wide pad
itself shields its check, but our own rule script (``layout/rules.py``) did, at 36 places. The
stubs now keep 0.25 um.

Core bench solved at the wrong temperature
------------------------------------------

The ``core`` bench seeds each operating point from a start-up transient. After ``reset`` the
operating point ran at 27 C while its seeding transient had run at 0 C or 85 C, because ``reset``
reloads the deck's own temperature. ``option temp`` is now given again after every reset.

A collapsed state held up by the OTA's tail
-------------------------------------------

At ss with bcs passives and HBTs, 85 C and 1.14 V, the loop held a second state with c1 at 26 mV,
Q1 saturated, ``vb`` at 0.754 V and the core near 100 uA. The OTA's tail took its gate from c1,
so in that state it saw 1.11 V of drive and carried 27.9 uA instead of about 6.5 uA. The c1 input
device was pushed into triode against the mirror diode, which passes only 13.9 uA at ss and 85 C,
and the rest went through the c2 device into ``vb``, enough to cover the mirror's pull-down and
Q1's base current. Holding ``vb`` with a source and sweeping it showed three zeros of the net
current into ``vb`` at that corner. The tail now takes its gate from c2, which sits near 0.33 V
in the collapsed state, and the same sweep at 48 combinations of process, supply, temperature
and passive and HBT corners shows exactly one zero. The ``recovery`` bench releases the loop
from the collapsed and from the zero-current state at every corner and holds the current to
1% of the start-up's.

Operating points that only the transient fallback found
-------------------------------------------------------

With the HBTs' self-heating on, the operating points of ``tempco``, ``output`` and ``loop`` failed
from a cold guess or from seeds on a few loop nodes. Newton hit "The temperature limiting
function received NaN" or ran out of iterations, and ngspice quietly fell back on a transient
operating point. The fallback is now off everywhere (``optran`` with a zero step), and every DC
and AC analysis is seeded at every node from a start-up transient at the same settings. The
``tempco`` and ``output`` benches also check that the solved state lies within 2 mV of the
start-up at ``vb`` and ``c1``.

A start-up transient that never ramped
--------------------------------------

The old ``loop`` deck gave its ramped supply a DC value as well. ngspice 45 then starts the
transient from a full operating point at the DC value, so the "start-up" never started up. The
ramped supplies now have no DC value.

trim sweeps stopping at the slow corner
---------------------------------------

Without the fallback, most slow-corner samples stopped at sweep step 48 or 56, where the current
changes most between neighbouring codes. A segment now ends at the point that fails, and the
rest is swept from a fresh start-up at that step. Sweeps from code 63 down to 0 could never be
read before, because the reader wanted a rising sweep. It now reads either direction.

Shorted dummy npns with self-heating
------------------------------------

The extracted core carries its 22 dummy npns with every terminal on ``vss``, and with the kit's
self-heating on they stop Newton. At ss, 85 C the ``tempco`` operating point failed from full
seeds and converged once the dummies were taken out of a copy of the netlist. The seeded
analyses now allow gmin and source stepping after Newton (still with no transient fallback), and
the state checks above guard against a wrong solution.

Extracted rppd bodies with no DC path
-------------------------------------

Magic's extraction gives each of the 34 rppd units' bodies a net of its own that only
capacitors reach. In DC these nets have no conductance, and the ``output`` operating point at
ss, 0 C, code 52 stopped with "singular matrix" next to ``f7``. Every simulation now runs with
``rshunt=1e12``, 1.2 pA at the supply, which gives such nets a path without moving any current
that a bench reads.

Code sweep stopping at its first point at the crossing corner
-------------------------------------------------------------

The ``model`` bench first swept the whole circuit over the codes as ``trim`` does, with gmin
lowered to 1e-15. At the crossing corner (ss, bcs, 1.14 V, 85 C) the first point of every
segment failed on the drawn core's idle dummy npns. The model bench now tries a segment at
1e-15, then 1e-14, then the default gmin, and at the crossing the last two agreed within 1e-5 of
the current. ``trim`` keeps 1e-15 and runs only at the slow and fast corners, where it converges.

Model without the sinks' knee
-----------------------------

The first model gave each output a linear output conductance only. At the fast corner and code
63 the replica's pin sits near 0.3 V, where the sink leaves its flat region, and the model was
3.4% above the transistors there (0.75% for the outputs at the crossing). The model now has a
knee voltage and order fitted from two sweeps of the output node from 0.25 V, and the
largest difference is 0.84% (fast) in the CI run.

Trim switches following the supply
----------------------------------

With the trim inputs driven from kit buffers on ``vdd``, as a tile with its logic on the analog rail
drives them, the bypass switches' on-resistance fell by about a fifth from 1.14 V to 1.32 V. At code
63 about 31 ohm of switch stands in R_E, so the line change reached 1.00% to 1.25% at code 63 over
the four corners. The switches are now driven by ``umabias_trimdrive``, two inverters a bit on a
rail ``vhigh`` of their own. The first rail was a copy of half the core current into two stacked
NMOS diodes (2 um by 1 um and 1 um by 2 um). At code 63 the core runs at 1.4 times its nominal
current, and the stack rose to 1.06 V (slow) and 1.07 V (crossing) at 1.14 V. The source then had
under 0.1 V of VSD and ``vhigh`` followed the supply by 100 mV to 134 mV, which left 1.10% at slow
and code 63. Three wide diodes (24 um by 1 um) in weak inversion moved less with the code's current
and kept ``vhigh`` near 0.94 V at slow and code 63, but at the fast corner they gave only 0.45 V to
0.54 V. The MSB's switch sits highest in the string, where its source is about 28 mV above bit 0's,
and at that low overdrive its on-resistance grew more than the others'. The step from code 31 to 32
fell to 2% of its neighbours' and the ``model`` bench stopped on it at the fast corner. With the
rail held by a source in a test deck, that step was 75% of a code at 0.6 V, 97% at 0.7 V and 99% at
0.8 V. The rail is now two diodes in moderate inversion (8 um by 1 um over 2 um by 2 um). They give
0.73 V at the fast corner and 0.93 V at slow and code 63. At ss, 85 C and code 63 they ask for 1.02
V, so at 1.14 V the source runs short of VSD and ``vhigh`` moves 58 mV over the supply range, a
third of the supply's move, which costs about 0.03% there.

The copy cascode's bias sink shortened
--------------------------------------

Hot at ss, the sink of the copy cascode's gate diode was in triode, and ``pcas`` followed the
supply only 99 mV of 180 mV at the crossing and code 63. The copy then changed 0.53% more than
MP1 over the supply range. A shorter sink (L = 3 um) made it worse, with 59 mV of 180 mV: at the
same gate voltage it doubled the current, the diode's VSG grew, and ``pcas`` fell further into
the sink's triode region. A sink gated from ``ncas`` has about 0.3 V of overdrive whatever its
length, so the sink now mirrors a diode of its own (12 um by 8 um), fed by 1.5 um of MP1's
16 um. At 1.9 uA both sit under 0.2 V of overdrive, and ``pcas`` follows 160 mV of 180 mV at the
crossing. Stacked PMOS diodes (body on source) for a flatter VSG put ``pcas`` within 25 mV of
ground and were dropped, as was ``pcas`` taken straight from c1, which left MP3 only 0.18 V.

OTA offset moving with the supply at high codes
-----------------------------------------------

At slow and code 63, with the switch drive fixed, MP1's current still rose 0.69% from 1.14 V to
1.32 V while MP2's rose 0.20%, so the OTA's offset moved by about 0.6 mV. The tail follows the
supply, the output-side input device has only 0.16 V across it at 1.14 V against 0.47 V on the
diode side, and at L = 1 um their drain sensitivities differ. The pair is now 80 um by 2 um at
the same W/L, which brings MP1's change to 0.45%. A pair of 40 um by 2 um gave 0.56% and one of
80 um by 1 um gave 0.55%. The loop's phase margin fell from 79.1 to 72.9 degrees at slow and
from 73.0 to 68.2 degrees at fast.

Seeded operating points that stopped after the redesign
-------------------------------------------------------

With the new pair, the driver's stack and the cascode's new bias together, the ``output``
bench's operating point failed at slow and code 32 and at the crossing and code 42, from full
seeds: Newton, gmin stepping and source stepping all gave up. Taking back any one of the three
changes made it converge, so the state sat at the edge of what the default gmin allows. The
seeded analyses now try gmin at 1e-15 and then 1e-14 after the default, as the ``model`` bench's
sweeps do, and each bench still checks the state it reads against the start-up.

The search for this showed that a failed run could pass unseen. The check that reads a log for
"Error" let its pattern start on the blank line above the error, so the line it returned was
empty and counted as no failure. The run's figures were then missing, which the benches reported
as a missing figure and not as a failed run. The check now returns the line that failed.

The tempco operating point at slow after the switch drive
---------------------------------------------------------

In the CI run of commit 4c8af45 the ``tempco`` bench's operating point at slow and 0 C stopped at
the default gmin, at 1e-15 and at 1e-14, from full seeds. The seeded analyses now try a fourth
step, gmin at 1e-11, only after those three fail. By the comment beside the steps in
``benches/seeded.py``, the higher gmin moves the typical corner's tempco currents by under 0.01%
against the default, and each bench still checks the state it reads against the start-up. The
CI run of 3f45bcf met every row with it.

Planted faults that stopped failing after the flag
--------------------------------------------------

In the same CI run two planted faults passed their rows. The replica-left-on patch was written
against the search's old last strobe and no longer applied to the logic with its end checks. With
the comparator's inputs swapped, the search walked to an end of the range, the new logic flagged
it and held the reset code, and the outputs at the reset code lay within 3% at typical, so the
calibration rows met. The replica patch now leaves ``rep_en`` on where a search that ends inside
the range goes to its final code, and fails the logic bench. The swapped comparator is now
required to fail ``no_flag_calibrate``, the row that no good die may miss.

A negative series resistance in the model
-----------------------------------------

The model first fitted eta, V_os and a series term r_sw against the loop's branch current. At the
typical corner r_sw came to -50.5 ohm with eta at 1.11, which no resistor or switch gives. The
pair's own emitter and base resistance raises its voltage by about 14 ohm times the current, and
the OTA's systematic offset runs Q1's branch 0.2% to 0.8% below Q2's, which lowers the pair
voltage by (kT/q) ln(I1/I2). Both grow with the code's current, and the free fit took them as a
negative resistance and a steeper eta. The mirror's gain, fitted against current alone over three
temperatures, had taken the temperature drift into its slope. The ``model`` bench now runs the
npn pair alone at equal collector currents for eta, V_os and the pair's resistance, fits the
branch skew from the loop's own currents, reads R_E as the drawn string less a switch residue per
code step, and gives the mirror's gain a temperature term.

A decoupling capacitor on ncas
------------------------------

A 1.9 pF MIM capacitor on ``ncas`` shortened the other outputs' settling after one lane's pair
turned off at typical (0.52 us to 0.31 us) and at fast (0.64 us to 0.52 us). At slow the response
is already overdamped and the tail is ``ncas`` recharging through its 5 uA diode leg, which more
capacitance slows down, so the worst settling grew from 0.85 us to 0.93 us. The capacitor was not
kept.

The worst sample after trim moved with the bench, not with the design
---------------------------------------------------------------------

The worst output after trim in the 30-sample run at slow grew from 1.66% (the CI run of 3fdf485)
to 2.07% (sample 13, the CI runs of 3f45bcf and e27c17d), with the limit at 3%. ngspice draws
each device's mismatch from the sample's one seed in netlist order, so a device added ahead of
the macro in a deck gives every later instance a new draw, and the 30 samples become 30 other
dies. Commit 69fab07 added kit buffers for the trim inputs and the replica ahead of the macro in
the ``trim`` deck, and the trim drive ahead of the core, and the worst sample changed with them.
The same happens again here: with three more kit buffers (``hold``, ``pd`` and the enables) ahead
of the macro, two samples of ``trim`` at slow (``signoff sim signoff/umabias.toml trim --corner
slow --samples 2``) gave the same comparator offsets as at e27c17d (-3.531 mV and -1.719 mV, from
the comparator's own deck, whose netlist did not change) but an untrimmed error of 21.3% and
24.0% against 19.1% and 20.4%, and an error after trim of 0.72% and 2.50% against 1.73% and
1.76%. The 2.50% sample is a comparator offset 2.2 mV above its nominal -3.9 mV, which takes
most of the search's centring away, a replica 0.66% above the mean of its outputs, and a spread
of 0.67%. The largest code step of these two dies is 1.76%, against 1.72% for the two dies at
e27c17d, which calibrate two codes lower. Such draws are what the 3% budget is for, and the worst of
a new draw can land anywhere from about 1.7% to 2.5%. We did not rerun the old commits on the
new draw, because their benches lack the new ports.

A power-down in the first edges after reset
-------------------------------------------

The first version of the power-down marked the search as started on its second edge after the
synchroniser's release, and a release after a started search waited out the wake. The Icarus
reset test powered the logic down on each of the first three edges after reset and found the
search restarting after the short settling wait of the power-up, with its first strobe on edge 9
after the release, while the analog wake may take up to 5 us. A flop clocked by the fall of
``pd`` and cleared only by ``rst_n`` now records every release from a power-down, including one
held through the release of reset. It moves while the synchroniser still holds the search in
reset, so the search reads it without a crossing hazard.

The synchroniser's two asynchronous clears
------------------------------------------

The flow stopped in Yosys's SystemVerilog front end on the synchroniser written with both
``rst_n`` and ``pd`` in its event list, because slang matches each event to one condition. The
two are now combined into one active-low clear ahead of the flops, which Verilator and Icarus
simulate the same way.

The logic's flow in the old core area
-------------------------------------

With the final check, the power-down and ``hold``, the logic took 4991 um² at placement in the
80 um square core, and hold repair at the fast corner and the clock tree brought it to 95% of the
core by global routing. The detailed router was still left with 10 violations in its eighth
iteration, and the run was stopped there. The core is now 110 um square (die 160 um), the logic
fills 50% of it after routing, and the flow ends with no violations.

Outputs overshot when the mirror's clamps were released together
------------------------------------------------------------------

The first power cell held ``nbias`` and ``ncas`` at ground until a copy of the core current had
charged its release node, and then released both at once. The outputs overshot by 68.5% at
typical and took 1.84 us to settle within 1%. ``ncas`` charges the cascode gates of every leg
from the 5 uA bias leg alone, so it was still near 0.2 V when ``nbias`` was let go, and with the
input leg's cascode off MP3 lifted ``nbias`` to 0.66 V. ``ncas`` is now released with the core
and only ``nbias`` waits for the core's current. The overshoot is 2.6% at typical and 4.3% at
fast.

Start-up overshoot from the power cell's loading
------------------------------------------------

With the power cell in the ``startup`` bench and the start-up's pull-down gated by ``up``, the
core's overshoot on a 1 us ramp rose from 92% to 97% at typical and from 139% to 143% at slow. No
single device of the cell caused it. The pull-down's gates on ``up`` gave about 3 points, and the
clamps' and the sense pull-up's junctions the rest. The overshoot is set by the charge that the
injector puts on ``vb`` before the sense node throttles it, so the injector is now 0.3 um wide in
place of 1 um. The overshoot is 18% at typical, 14% at slow, 12% at fast and 0.1% at the
crossing corner, and 55% at ss, wcs, 1.32 V and 0 C, where the review's decks had 186%. The
core still settles within 2% 0.5 us after the ramp's end at slow.

Gate current through the lanes' isolation
-----------------------------------------

The first isolation of each leg's bottom gates was a transmission gate of 54 um long devices from
``nbias``, its NMOS gate at ``vdd``. At the fast corner that NMOS passed about 10 nA of gate
current into its channel, against about 0.6 nA that the five bottoms' gates draw out of the local
node, and the difference, through the isolation, held the local gates 4.3 mV above ``nbias``
once hold opened the bypass. Every output then sat 3% above the current that the search had set
with the bypass closed. The shift grows as the square of the device's length, so the bottom path
is now 18 um long (0.7 mV, 0.5% at the fast corner), which leaves the lane's own isolation shorter
than the disturbance budget wanted.

High-resistance poly as the isolation
-------------------------------------

A 1 Mohm rhigh resistor in each leg's bottom-gate path has no gate current. On a lane's enable
it moved the other outputs by 0.74% at the fast corner, where the 18 um transmission gate moved
them by 0.98%, and the shift at hold was 0.38% down instead of 0.5% up. With it the ``output`` bench's seeded
operating point at code 52 and 0 C failed at every gmin step, and so did the same deck with rppd
in its place, while ideal resistors of the same value converged. The resistors were dropped for
the long transmission gates.

A stiffer bias that spent the supply margin
-------------------------------------------

Two copies of MP3 into an input leg of two units halved the impedance of ``nbias`` and brought
the other outputs' step on a lane's enable from 0.74% to 0.41% at the fast corner, but the supply
current after calibration rose from 85.2 uA to 111.6 uA at typical, more than a fifth of that
row's margin. The input leg now runs at 1.5 times the current on one and a half units, and the
``ncas`` leg stays at 5 uA.

The lane bench's search by operating points
-------------------------------------------

The ``lane_step`` bench first found its code by six operating points from one start-up, one for
each trial of the search. Newton failed on the trials far from the seeds (codes 32, 44 and 48 at
typical) at every gmin step. The bench now sweeps every code in Gray order from a start-up, with
the ``trim`` bench's restarts, and replays the search on the sweep. At typical its transient's
operating point at code 42 with hold high failed at every gmin step too, so the transient now
starts in the search's state and raises hold 0.2 us in, 7.8 us ahead of the first lane event.

Seeded operating points with the isolation engaged
--------------------------------------------------

With hold high, the ``output`` bench's seeded operating point at code 52 and 0 C (typical) and the
``noise`` bench's operating point at typical failed at every gmin step. The same ``output`` deck
solved with hold low, and with hold high once the seeds of the sinks' isolated gate nodes
(``botgate``, ``casgate``, their feeds and ``mid``) were left out, at 102.296 uA against 102.286
uA with hold low. The ``noise`` deck without those seeds gave 156.5 nA rms from 10 Hz to 1 GHz at
typical. ``lane_step`` then left those seeds out, but its transient's operating point at the
crossing corner (code 15) still failed, in the search's state too. The transient now starts from
a 1 us ramp of the supply at the code that the bench's sweep found, settles with hold low, and
raises hold at 8 us. The replica's current before hold must match the sweep's at the same code
within 0.2%, so a second state would stop the bench. At typical the lane figures came out the
same as from the operating point (0.5145% on the enable).

The isolation back to high-resistance poly
------------------------------------------

With the power-down cell and the final logic merged, the transmission gates' isolation still
moved the outputs by +0.55% at fast once hold opened the bypass, through the NMOS's own gate
current, and their resistance followed the corner through the devices' threshold. Each leg's two
paths are now rhigh strips of 270 um by 0.5 um (about 0.8 Mohm at typical, 0.52 Mohm at fast and
1.06 Mohm at slow). On the enable the other outputs now move by 0.51% at typical, 0.39% at slow,
0.75% at fast and 0.76% at the crossing (``signoff sim signoff/umabias.toml lane_step`` at each
corner on this commit). The resistors' convergence trouble stayed: the ``output`` bench's
operating point at code 49, 0 C and typical failed at every gmin step with hold high, seeds on
the isolated nodes or not, and solved with hold low. The ``output`` bench therefore holds its code
with the isolation bypassed. At DC the isolation carries only the bottoms' own gate current,
whose drop ``lane_step`` reports as its hold step.

An off switch that stalled Newton on a bias node
------------------------------------------------

With the isolated legs in the whole macro, the ``output`` bench's operating points failed at
three of the four corners even with hold low and with every node seeded, and the ``tempco``
bench's at two. Taking parts out of a failing deck (code 55, 0 C, slow) one at a time found the
cause: each leg's two ground switches, minimum NMOS of 0.13 um from the local gates to ground,
which are off in every one of these states. With them at 0.5 um long the deck solved (99.416 uA,
against 99.417 uA with the local gates wired straight to the lines), but the ``output`` deck at
code 63, 0 C and typical still failed. The same pattern stopped the ``tempco`` operating point at
the crossing corner through the power cell: its wake delay's first inverter, 1 um devices on the
slowly rising ``awake`` node. A minimum first stage solved it (98.861 uA), and so did a shorter
copy device, which would have shortened the delay.

The isolated legs were not landed
---------------------------------

Besides the operating points above, the isolated legs came up too late at the slow corner. The
four 4.7 pF MOS capacitors on ``ncas`` charge from its 5 uA leg in about 2.7 us after the core
starts, and until then ``nbias`` overshoots (0.71 V against 0.41 V). The search's first strobe,
three settling cycles after the shorter wait at the reset code, judged that transient, the final
check failed, the search ran a second time and ``done`` rose after the end of the ``calibrate``
run (a whole run of 194a09c). The legs with their isolation, their input stages and the stiffer
mirror were therefore taken back out of the top level, and the lane rows stand in the pending
list. The design is on the branch's history (commits b9b22a7
to 194a09c): rhigh isolation of about 0.8 Mohm, a bypass while hold is low, and enables that open
the series path before they ground the local gates. It met every lane row at the four corners
there (0.39% to 0.76% on the other outputs, a lane off at 0.9 nA). Next it needs a smaller or
separately charged ``ncas`` decoupling and operating points that solve with it.

The third isolated design was not landed either
-----------------------------------------------

The third attempt at independent lanes is in the history, merged without its changes (commits
bf1d73e to 9db8875): the same rhigh isolation with no ``ncas`` capacitors, each leg's bottom-gate
ground path as two devices whose middle node a keeper holds on ``nbias`` while the lane is on, the
input stages' rail fed from ``vdd`` through rhigh, and operating points found by independent runs of
gmin stepping and source stepping. A whole ``signoff run signoff/umabias.toml`` of its commit
0a79893 met 41 of 43 spec items, the lane rows at the four corners among them (the other outputs
within 0.57%, 0.41%, 0.89% and 0.88% at typical, slow, fast and the crossing, the replica's
switch-off within 0.08%, a lane off at 0.9 nA at typical). The ``output`` bench at the crossing did
not finish inside its 30 minutes, and the spec items took 2450 s, past the time that CI has for the
whole run: at 85 C each of its operating points takes 20 s to 3 min a rung, and several rungs fail
before one solves. Its failure notes hold what was found on the way:

- ngspice's first Newton iteration failed on all 40 operating points of ``output`` and ``tempco`` in
  one run at the four corners, and even on one PMOS diode fed from a resistor, so those points came
  from gmin or source stepping, and a method that failed leaves the next one of the same run on a
  bad path;
- an off NMOS at ff and 85 C passes about 4 nA at 0.4 V whatever its length, which through the
  0.57 Mohm isolation stepped every output by 1.9% when hold rose; the keeper brings it to 0.31%;
- level shifters whose rail waits for the core stopped operating points that step up from zero.

One deck points at the drawn core's 22 shorted dummy npns, whose self-heating runs on zero power, as
the cause of the slow points at 85 C. On that design's ``output`` operating point at code 42, 85 C
and the crossing, which failed by gmin stepping (78 s) and by source stepping (57 s), the same deck
without the dummies solved in 7 s and 4 s to the same 133.635 uA, and with self-heating off on the
dummies alone in 74 s and 50 s. Collectors on ``vdd`` instead of ground solved it by source stepping
only. Other decks were not tried. The dummies are drawn devices that the extraction reports, so a
cure would lie in the layout, for example dummies that match the array's surroundings without being
extracted as npns.

This is the third recorded attempt at the rows ``lane_isolation``, ``replica_switch_off`` and
``lane_off_current``, which stay in the pending list until the whole specification is built.

Dummies without an emitter window
---------------------------------

The drawn core's 22 dummy npns were the kit's own cell with every terminal strapped to the
substrate ring. Magic extracted each one as an npn13G2 with the kit's self-heating on, and every
operating point at 85 C paid for them (the notes "Shorted dummy npns with self-heating", "Code
sweep stopping at its first point at the crossing corner" and "The third isolated design was not
landed either"). The dummies are now the kit's cell without its emitter window and device label,
so no transistor is extracted, while the active units keep the same base, collector and isolation
around them. Without the window the kit's DRC deck no longer treats the cell as an npn13G2: its
base contact bar sits inside nSD:block (nSDB.e) and its Metal1 encloses the collector bar by
0.04 um (CntB.h1), so the dummy leaves out the base bar and widens the Metal1 over the collector
bar. The planted LVS fault that put dummy bases on ``vb`` made no device any more and was replaced
by one that draws a column of Q2 from the dummy cell, which LVS reports as 13 emitters against 16.

With the third isolated design on top (commit e9fe093), the ``output`` bench at the crossing ran
in 3 min 39 s by itself (``signoff sim signoff/umabias.toml output --corner crossing``), where it
had not finished in 30 minutes with the old dummies, and ``tempco``, ``model`` and ``lane_step``
at the crossing took 31 s, 72 s and 62 s. A whole ``signoff run signoff/umabias.toml`` of e9fe093
then met all 43 spec items and caught its three faults (``SIGNOFF PASS``), but took 1480 s for the
spec items and 593 s for the faults (next note).

Transients twice as long with the isolated legs
-----------------------------------------------

Each isolated leg carries 53 transistors against 15, and the input stages of the enables,
``rep_en`` and ``hold`` 115 more, so the macro holds 955 MOS against 495. ngspice spends most of a
transient loading the devices: the ``calibrate`` deck at typical took 310 s against 119 s with the
legs on the shared lines, in about as many iterations (48,065 against 46,176), and the whole run of e9fe093 took 1480 s
for its spec items and 593 s for its faults, more than CI has. ngspice lowers trtol from its
default of 7 to 1 for the whole circuit whenever an XSPICE device is in it, and the search logic's
d_cosim is one. ``set xtrtol=7`` keeps the default: the same ``calibrate`` deck then took 170 s,
with the error, code, cycles, supply current and outputs equal to four digits (0.1066% against
0.1067%). The logic bench runs four cases at a time instead of two (130 s alone, against 470 s in
the run of e9fe093), and the project's rows of the longest benches come first, because the run
starts the benches in the order of the rows that read them. The whole run of 781ede3, with the
first two changes, took 1269 s for the spec items and 360 s for the faults, and ``.ci/run`` on a
clean clone of 1015bc9 27 min 58 s on 8 cores (29 min 23 s on 7d5ecdd, with the same design),
under the 30 minutes but above the 25 aimed at.
The run starts the locked rows' benches first, so the reordered project rows still start after
them (``calibrate_dip`` 669 s into the spec items).

The wake's overshoot above its aim
----------------------------------

With the isolated legs the outputs overshoot by 13.2% at typical and 15.5% at slow on the release
of ``pd`` (7.0% at fast, 9.3% at the crossing; the whole run of 781ede3), against an aim of 10%
and 1.1% to 2.8% with the legs on the shared lines (CI run of 24905fb). ``hold`` is low through the
wake, so the bypasses join every leg to ``nbias`` as the power cell releases it, and in the
``powerdown`` transient at typical of that run ``nbias`` itself rises to about 0.44 V before it
settles near 0.40 V on each release, so the outputs follow the line. Why the line overshoots more
than with the legs on it was not taken apart, and the overshoot stands in the pending list.

Worst error after trim grown on a new draw
------------------------------------------

Each netlist change gives the 30 mismatch samples a new draw. With the isolated legs the worst
output after trim at slow is 2.708% (sample 6, whole run of 781ede3) against 1.844% in the CI run
of 24905fb, and code 63 at slow gives as little as 101.56 uA against 102.19 uA. Sample 6's replica
ended 1.1% low on the code below its trip point, and its outputs lie a further 1.6% below its
replica; over the 30 samples the outputs' offset from the replica at code 56 has a mean of -0.42%
and a sigma of 0.45%, against -0.36% and 0.41% before, so the legs match as they did. The
calibrated error at the slow corner without mismatch also grew, from 0.32% to 0.92%: there codes
55 and 56 give 99.08 uA and 100.68 uA, the replica reads 100.94 uA at code 56, and the search
rightly keeps 55. The half unit of the mirror's input leg at 4.75 um instead of 5 um (every output
about 2% higher) gave, on the same draw, 103.55 uA at code 63 at slow and a worst error of 2.348%,
but was not landed; both figures stand in the pending list.

