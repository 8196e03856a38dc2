Umabias datasheet
=================

Umabias is a bias-current macro for the CML lanes of a transceiver tile on IHP SG13G2. It sinks
eight currents of 100 uA from the 1.2 V analog rail and trims them at power-up to within 3% of
100 uA against an off-chip 5 kohm resistor. After calibration the code is held, the replica leg
and the comparator are switched off, and the outputs follow absolute temperature (PTAT), so a
CML stage biased from them keeps its swing as its load resistors warm up.

How it works
------------

An npn PTAT core sets the current. Two npn13G2 units (Q1) and sixteen (Q2) run at equal
collector currents, so their base-emitter difference is (kT/q) ln 8, about 54 mV at 27 C. It
stands across the emitter resistor R_E of Q2, an rppd string of about 2.7 kohm, which gives
20 uA a branch. Six binary bypass switches trim R_E, and with it the current, over about 0.67 to
1.42 times its nominal value. A five-transistor OTA holds the two collectors equal on
diode-connected PMOS loads and drives the common bases. A start-up cell pulls the bases up until
the core carries current. A PMOS copy of the load feeds an NMOS wide-swing cascode mirror, and
nine identical legs sink five times the core current. Each leg takes its gates from the mirror's
lines through rhigh strips that a bypass shorts while the code moves, so once the code is held a
lane that switches or is pulled out of compliance leaves the others alone (Lane steps, below).
The bypass switches are driven inside the
macro by two inverters a bit on a rail of their own (``umabias_trimdrive``), set by a copy of half
the core current into two NMOS diodes at 0.73 V (fast) to 0.93 V (slow). That rail sits below the
lowest supply, so the switches' on-resistance does not follow ``vdd``, and the trim inputs can come
from logic on any rail, the analog rail included.

Eight legs are the outputs. The ninth is a replica that draws its current through the off-chip
resistor from a 1.2 V reference, so its pin (``rext``) sits at 0.7 V when the current is right. A
StrongARM comparator weighs the pin against a 0.7 V reference, and a 6-bit successive-approximation
search in the tile's logic (``umabias_sar``) sets the code.

::

        vdd                                      vdd
   MP1 (diode)  MP2 (diode)                  MP3 (copy of MP1)
        |c1          |c2                          | 20 uA
    2 x Q1       16 x Q2         vb <-- OTA(+c1, -c2) <-- start-up
   (all bases on vb)                              v
        |            |                    cascode mirror input --> nbias, ncas
       vss        R_E(trim[5:0])                  |
                     |                  9 x sink, gain 5: out0..out7, and the replica to rext
                    vss                                            |
   vref_rext 1.2 V -- 5 kohm (off-chip) -- rext -- comparator (vs vref 0.7 V) -- cmp_out -- SAR logic -- trim[5:0]

Pins
----

The analog macro ``umabias`` (``ip/umabias.spice``):

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Type
     - Function
   * - ``vdd``, ``vss``
     - supply
     - Analog rail, 1.14 V to 1.32 V, and ground
   * - ``out0`` to ``out7``
     - analog out
     - 100 uA sinks, for a node from 0.5 V to ``vdd``
   * - ``rext``
     - analog
     - Replica leg, to the pad of the off-chip 5 kohm resistor, whose other end is at 1.2 V
   * - ``vref``
     - analog in
     - Comparator threshold, 0.7 V
   * - ``trim0`` to ``trim5``
     - digital in
     - Trim code, 0 the weakest current and 63 the strongest
   * - ``rep_en``
     - digital in
     - Replica enable, high during calibration
   * - ``hold``
     - digital in
     - High once the code is final, low while the code moves (the search and a wake). Driven by
       the logic. High, it opens each leg's bypass, so every leg holds its gate charge behind its
       own isolation
   * - ``pd``
     - digital in
     - Power-down, high to stop every current of the macro. The code inputs may stay applied
   * - ``en0`` to ``en7``
     - digital in
     - Lane enables, high for the lane's output to sink its current. Off, a lane first opens its
       leg's series path to ``nbias`` and ``ncas``, then grounds the leg's local gates and pulls
       its middle node up; on, the same in the other order
   * - ``cmp_clk``
     - digital in
     - Comparator strobe, the latch decides while it is high
   * - ``cmp_out``
     - digital out
     - High while the pin is above the trip point, meaning the current is still too low

The search logic ``umabias_sar`` (``rtl/umabias_sar.sv``):

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Function
   * - ``clk``
     - in
     - Clock, 1 MHz to 4 MHz
   * - ``rst_n``
     - in
     - Reset, asserted low asynchronously and released through a two-stage synchroniser. The
       tile must release it within one period of ``clk`` after ``vdd`` passes 1.14 V, because the
       search takes 39 of the 40 cycles that calibration may take and a later release adds its
       delay
   * - ``cmp_out``
     - in
     - Comparator decision from the macro
   * - ``pd``
     - in
     - Power-down from the tile, the same signal as the macro's ``pd``. Clears the search at
       once and is released through the reset synchroniser, so ``clk`` may stop while it is high
   * - ``trim[5:0]``, ``rep_en``, ``cmp_clk``, ``hold``
     - out
     - To the macro's inputs of the same names
   * - ``done``
     - out
     - High from the end of calibration until the next reset or power-down, and again a counted
       wake time after a power-down ends
   * - ``cal_fail``
     - out
     - Rises with ``done`` when the search could not bring ``rext`` to the reference inside the
       code range. The reset code is then held.

Drive the macro's digital inputs from standard cells of sg13g2_stdcell on any rail from 1.14 V
to 1.32 V, the analog rail included. Every bench drives them from kit buffers on ``vdd``. The trim
inputs and ``pd`` draw no static current from a logic high below ``vdd``. The enables, ``rep_en``
and ``hold`` meet first stages on a rail of their own (``umabias_inputs``), two NMOS diodes fed
from ``vdd`` through rhigh, which sits below the lowest logic high of 1.14 V, so they draw none
either. The rail's own current is part of the supply current below.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - Supply ``vdd``
     - 1.14 V
     - 1.2 V
     - 1.32 V
   * - Junction temperature
     - 0 C
     - 27 C
     - 85 C
   * - Output node voltage
     - 0.5 V
     -
     - ``vdd``
   * - Off-chip resistor
     -
     - 5 kohm, to 1.2 V
     -
   * - ``vref``
     -
     - 0.7 V
     -
   * - Logic clock ``clk``
     - 1 MHz
     - 4 MHz
     - 4 MHz

The reference of the off-chip resistor and ``vref`` must stay fixed while the supply moves. The
calibration is as good as the resistor and these two references. The 1.2 V reference carries the
replica's 100 uA during the search. After ``done`` the replica is off like a lane that is off,
and draws 0.2 nA at typical, 0.02 nA at slow, 1.4 nA at fast (85 C) and 0.1 nA at the crossing
from the pin (``lane_step.replica_off_ua`` in the whole run). The logic bench runs the search
at 1 MHz and at 4 MHz, and the analog benches at 4 MHz only.

Calibration
-----------

The tile's supply monitor must release ``rst_n`` within one period of ``clk`` after ``vdd``
passes 1.14 V (250 ns at 4 MHz, 1 us at 1 MHz). The search raises ``done`` on the 39th rising
clock edge after the release (``sequence``, ``calibrate`` and the logic bench's reset test in
Icarus, in the whole run of 781ede3), 39 periods after it when ``rst_n`` rises just after an
edge. The search itself thus takes 39 of the 40 cycles that calibration may take, and a later
release adds its delay to the calibration time. Two clock cycles after the release the search
switches the replica on at the reset code (42) and waits three cycles for the core, the loop and
the pin to settle. It then tries each bit from the MSB down. The four upper bits settle for
three cycles and the two lower ones, whose steps are small, for two, and the comparator is
strobed in the cycle after. A bit is kept while the comparator says the current is still too
low. The found code c is then checked with a guard band of one code: c - 1 must read too low and
c + 2 too high, each after two cycles of settling. The final code is applied, ``hold`` rises two
cycles later and isolates every leg's gates from the shared bias lines, the replica is switched
off on the next edge, and ``done`` rises two cycles after that. The comparator's clock then
stays low.

.. list-table::
   :header-rows: 1

   * - Phase
     - Clock cycles
   * - Reset synchroniser
     - 2
   * - Settling at the reset code
     - 3
   * - Six bits, each settling then strobed (4, 4, 4, 4, 3, 3)
     - 22
   * - Last decision, then the check of c - 1 and c + 2
     - 7
   * - Final code settles, ``hold`` rises
     - 2
   * - Replica off
     - 1
   * - Recovery, then ``done``
     - 2
   * - From the release of ``rst_n`` to ``done``
     - 39 (38 to 39 periods, by the clock's phase at the release)
   * - From ``vdd`` passing 1.14 V to the release of ``rst_n``, the tile's bound
     - at most 1
   * - Total from ``vdd`` passing 1.14 V
     - at most 40 (10 us at 4 MHz), against 40

A check that fails starts the search once more from the reset code. That search ends with the
same check, and a second failure raises ``cal_fail`` (below). A supply dip during the first
search (1 us at 0.9 V across a strobe) either leaves the code within one step of the undisturbed
one or is caught by the check and searched again, at the cost of about 28 more cycles. The check
cannot catch a noiseless error of one code, which is the search's own resolution, and the guard
band keeps the comparator's noise at the pin (about 0.5 mV rms against 4 mV to 9 mV a code) from
failing a good die.

The outputs carry current from the end of the supply ramp, but they are within 3% only once
``done`` is high. During the search they step with each trial code, between about 0.67 and 1.42
times the final value, and the core overshoots at start-up (below).

.. image:: calibrate_typical.png

A reset at any time, ``done`` high or not, puts the reset code (42) back at once and keeps it until
the search ends again, so the outputs carry the untrimmed current (81 uA to 133 uA across the
corners) for those 39 cycles (about 10 us at 4 MHz). The tile's supply monitor should therefore
keep its hysteresis below 1.14 V. It asserts ``rst_n`` when ``vdd`` falls some way below 1.14 V and
releases it on the way up within the one clock period above, so that a noisy supply near its
minimum does not restart the search again and again. A supply that dips and recovers without a
reset needs no new search: the code is held, and the outputs come back to the same current. The
clock must run until ``done``. If it stops in the middle of the search, the replica keeps drawing
its 100 uA from the pin, ``done`` stays low and the code is the trial code of the moment.

Pin faults
----------

The search can bring the pin to 0.7 V only if the off-chip resistor is in place and near
5 kohm. With the pin open, the replica pulls it to ground and every decision says that the
current is too high. With the pin shorted to its 1.2 V reference, every decision says that it is
too low. Without a check the code would end at 0 or 63, and at typical the outputs would carry
64.6 uA or 135.1 uA while ``done`` rises as usual.

The logic therefore checks the ends of the range. A kept code of 63 means that code 63 itself was
judged too low, and the final check of code 0 judges code 0 itself. When code 63 is kept, or
code 0 is still too high, the logic puts back the reset code (42), switches the replica off and
raises ``cal_fail`` together with ``done`` at once, without a second search, because a second
search would end the same way. A check that fails inside the range searches once more and then
flags in the same way. The lanes then run on the untrimmed current, which is closer to 100 uA
than either end of the range. The flag also rises for a pin shorted to ground and for a resistor
beyond what the range can trim, and it stays high until the next reset. The tile should treat it
as a board fault. With the pin open the search ends in 39 cycles, within the 40.

Electrical characteristics
--------------------------

Unless a row says otherwise, every figure comes from the whole ``signoff run
signoff/umabias.toml`` of commit 781ede3 on 2026-12-25, which ended in ``SIGNOFF PASS`` (called
the whole run below). Minimum and maximum are taken over the typical, slow, fast and
crossing corners, and over the 30 mismatch samples where a row has them. The corners are typical
(tt, 1.2 V, 27 C), slow (ss, wcs rppd, MIM and HBT, 1.14 V, 0 C), fast (ff, bcs, 1.32 V, 85 C)
and crossing (ss, bcs, 1.14 V, 85 C). The last column says what was simulated:

* extracted layout: the drawn core from its extracted netlist (capacitance only), with the other
  blocks on their schematics;
* schematic: the block's schematic alone;
* model: the Verilog-A model with parameters fitted at the same corner.

.. list-table::
   :header-rows: 1
   :widths: 30 26 8 8 8 8 12

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - View
   * - Output current after calibration
     - every output, each corner without mismatch
     - 99.08
     - 99.89
     - 100.2
     - uA
     - extracted layout
   * - Output error after calibration
     - worst output, 30 mismatch samples at slow and 30 at fast, comparator offset of the same
       sample
     - 
     - 
     - 2.71
     - %
     - extracted layout
   * - Calibration time
     - clock cycles from ``vdd`` passing 1.14 V to ``done``, 4 MHz
     - 39
     - 39
     - 39
     - cycles
     - extracted layout
   * - Calibration time, pin open
     - code 0 checked by the final check, typical
     - 
     - 39
     - 
     - cycles
     - extracted layout
   * - ``cal_fail`` after ``done``
     - pin open or shorted to 1.2 V, typical, code then held at 42
     - 
     - 1
     - 
     - 
     - extracted layout
   * - Output at code 0
     - 30 samples at slow and fast
     - 48.9
     - 
     - 93.0
     - uA
     - extracted layout
   * - Output at code 63
     - 30 samples at slow and fast
     - 101.6
     - 
     - 190.2
     - uA
     - extracted layout
   * - Step of one code
     - 30 samples at slow and fast
     - 0.60
     - 
     - 1.80
     - %
     - extracted layout
   * - Error before trim, at the reset code
     - 30 samples at slow and fast
     - 12.6
     - 
     - 41.5
     - %
     - extracted layout
   * - Spread of the eight outputs about their mean
     - 30 samples at slow and fast
     - 0.24
     - 
     - 0.82
     - %
     - extracted layout
   * - I(85 C) / I(0 C)
     - reset code, each corner
     - 1.323
     - 1.333
     - 1.338
     - 
     - extracted layout
   * - Output change, node from 0.5 V to ``vdd``
     - code found at 0 C, each corner at 0 C and 85 C
     - 
     - 0.53
     - 0.59
     - %
     - extracted layout
   * - Output change, ``vdd`` from 1.14 V to 1.32 V
     - code 0, the code found at 0 C and code 63, each corner at 0 C and 85 C, trim inputs from
       kit buffers on ``vdd``
     - 
     - 0.67
     - 0.75
     - %
     - extracted layout
   * - Supply current after calibration
     - outputs excluded, each corner
     - 94.1
     - 96.1
     - 98.9
     - uA
     - extracted layout
   * - Supply current in power-down
     - ``pd`` from logic at 1.14 V, each corner
     - 0.009
     - 0.017
     - 0.318
     - uA
     - extracted layout
   * - Wake from power-down
     - release to every output within 1%, each corner
     - 1.45
     - 1.85
     - 2.39
     - us
     - extracted layout
   * - Other outputs during a lane event
     - enable, disable, pull to ground and release of lane 0, each corner
     - 
     - 0.57
     - 0.89
     - %
     - extracted layout
   * - Loop phase margin
     - reset code, each corner
     - 62.0
     - 67.6
     - 71.5
     - degrees
     - extracted layout
   * - Loop unity-gain frequency
     - reset code, each corner
     - 2.46
     - 3.01
     - 3.76
     - MHz
     - extracted layout
   * - Comparator offset
     - sigma of 30 samples at slow
     - 
     - 1.11
     - 
     - mV
     - schematic
   * - Core branch current at the end of the settling wait
     - 1 us and 100 us supply ramps, each corner, and 30 samples at slow
     - 15.1
     - 20.2
     - 26.9
     - uA
     - extracted layout
   * - Model against transistors
     - worst of 64 codes and every output, each corner
     - 
     - 0.25
     - 0.43
     - %
     - model
   * - Core area
     - ``umabias_core`` as drawn
     -
     - 7565.5
     -
     - um²
     - extracted layout

The mismatch samples at slow and fast use the DC code sweeps of the ``trim`` bench and replay
the search on them with the comparator offset of the same sample. The calibrated currents at
each corner come from one transient of the whole circuit with the logic in d_cosim
(``calibrate``). The output changes use the code that the search finds at 0 C, read at 0 C and
at 85 C, so a tile that calibrates cold and warms up is covered.

The line change is read at code 0, at the code found at 0 C and at code 63, because a die can
calibrate anywhere in the range. It is largest at code 63, where the core runs at 1.4 times its
nominal current: 0.67% at typical, 0.70% at slow, 0.67% at fast and 0.75% at the crossing. At
code 0 it is 0.47% to 0.49%. The trim inputs come from kit buffers on ``vdd`` in every bench.

Calibration error budget
------------------------

The search sets the replica's current to (1.2 V - 0.7 V) / R, the difference of the two
references over the off-chip resistor. Every output then carries that current within the errors
of the macro, so the 3% must cover the macro's own terms and what the board supplies. The
macro's terms are measured together in the ``trim`` runs, which replay the search on DC code
sweeps of 30 mismatch samples at slow and at fast with each sample's own comparator offset. The
board's terms act on the target itself: each 1% of resistor is 1% of output, and so is each 5 mV
of error in the 0.5 V between the two references.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Term
     - Figure
     - Source
   * - Worst output after calibration, mismatch, offset and quantization together
     - 2.71%
     - ``trim``, 60 samples at slow and fast, whole run
   * - Of which, comparator offset
     - 1.11 mV sigma, 0.22% sigma of the current
     - ``comparator``, 30 samples at slow, whole run
   * - Of which, half a code step
     - 0.30% to 0.90%
     - ``trim``, largest and smallest step over 60 samples, whole run
   * - Of which, spread of the eight outputs about their mean
     - up to 0.82%
     - ``trim``, 60 samples, whole run
   * - Resistor tolerance
     - 1% of output per 1%
     - board
   * - Resistor temperature coefficient
     - its drift between 25 C and the temperature at which the macro calibrates
     - board
   * - Difference of the two references (1.2 V and 0.7 V)
     - 1% of output per 5 mV
     - board

The worst sample of this draw (slow, sample 6: its replica ended 1.1% low on the code below the
trip point, and its outputs a further 1.6% below its replica) leaves 0.29% of the 3% to the
board. Earlier draws of the mismatch run gave worst samples of 1.84% (CI run of 24905fb) and
2.07%, and the offset of the outputs from the replica has the same spread on this draw (mean
-0.42%, sigma 0.45% at code 56 and slow, against -0.36% and 0.41% in the CI run of 24905fb), so
the tail depends on the draw. A 1% resistor does not fit into what this draw leaves. A 0.1%
resistor of 25 ppm/K drifts 0.15% between 25 C and 85 C, which leaves 0.14% of this draw's margin
for the references (0.7 mV of their difference), and 1.01% (5 mV) on the CI run of 24905fb. We
recommend a 0.1% resistor of 25 ppm/K or better, and references whose difference the board holds
within 1 mV. The sum is a worst case, since the worst sample and the board's worst part rarely
meet. The worst sample's growth stays open in the pending list.

Start-up
--------

The core carries no current until the supply reaches about 1.1 V, and then the start-up cell
pulls the bases up until the core current flows. On a 1 us ramp the core current overshoots
before the loop takes over, and it settles within 2% within about 0.5 us of the supply passing
1.14 V. The overshoot of the core current (``startup.overshoot_pct``, the worse of a 1 us and a
100 us ramp) is 24.7% at typical, 19.8% at slow, 17.7% at fast and 3.19% at the crossing in the
whole run. The start-up's injector is 0.3 um wide, which took the overshoot at slow from 139% down
to about 14%. With the isolated legs it is 19.8% there (13.0% in the CI run of 24905fb, with the
legs on the shared lines); what added the difference was not looked into. The core current is read at the earliest end of the logic's settling
wait, 1.25 us after the supply passes 1.14 V. The outputs follow the core through the mirror, and
``nbias`` is released only after a copy of the core current has charged a small capacitor in the
power cell, so the outputs come up a few hundred nanoseconds after the core. The outputs are not
valid before ``done``, and a lane should not depend on them until then.

.. image:: datasheet_startup.png

Supply ripple
-------------

Ripple on ``vdd`` reaches every output through the core and its mirror. Each leg's gates sit
behind about 0.8 Mohm of rhigh once ``hold`` is high, which with the gate capacitance filters what
the shared lines carry above about 200 kHz, so the core loop's peak near its unity-gain frequency
no longer reaches the outputs. The ``psrr`` bench gives the change of out0, held at 0.8 V, per
volt of ``vdd`` from an AC analysis at the reset code (42) with ``hold`` high, about an operating
point seeded as the other DC benches are. The figures come from ``signoff sim
signoff/umabias.toml psrr noise --corner typical,slow,fast,crossing --out build/signoff/doc_ripple``
at commit 099a27a, since no row reads them and the whole run leaves both benches out.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Typical
     - Slow
     - Fast
     - Crossing
   * - Output current (uA)
     - 99.9
     - 82.9
     - 132.2
     - 133.3
   * - At 1 kHz (uA/V)
     - 3.33
     - 4.55
     - 2.24
     - 6.30
   * - Largest from 100 Hz to 1 GHz (uA/V)
     - 3.33
     - 4.55
     - 2.42
     - 6.30
   * - Frequency of the largest (Hz)
     - 100
     - 100
     - 251k
     - 100
   * - Largest (% of the output per V)
     - 3.34
     - 5.49
     - 1.83
     - 4.73
   * - At 100 MHz (uA/V)
     - 0.55
     - 0.52
     - 0.52
     - 0.57

50 mV of ripple at any frequency moves every output by at most 0.32 uA (the crossing), 0.27% of
the output at slow. The outputs move together, so the lanes see it as a common swing of their
tail currents. The macro's ``vdd`` should still be a quiet rail of its own, not the lanes'
supply. Before the legs were isolated (commit 0d9cb65) the response peaked at 15.5 to 16.8 uA/V
between 3 MHz and 5 MHz, up to 18.9% of the output per volt.

.. image:: datasheet_psrr.png

Lane steps
----------

Each leg's bottom and cascode gates are local nodes, fed from ``nbias`` and ``ncas`` through rhigh
strips of 270 um by 0.5 um (about 0.8 Mohm at typical), and a bypass joins them straight to the lines while ``hold`` is low, so the search's trial codes
reach every leg at once. With ``hold`` high, a lane that switches or is pulled out of compliance
takes its gate charge from its own nodes, and the shared lines hardly move. A lane that is
switched off first opens its series path, then grounds its local gates and pulls its middle node
up, so it draws almost nothing from its output and nothing from the shared lines; switched on, it
does the same in the other order. The ``lane_step`` bench finds the calibrated code of the corner
by a sweep of every code and the search's replay, ramps the macro up at that code with every
pair's gates 50 mV below the rail, raises ``hold``, and then switches lane 0 off and on, pulls its
tail to ground and lets it go, and switches the replica off. It reads every other output (the
whole run):

.. list-table::
   :header-rows: 1

   * - Quantity
     - Typical
     - Slow
     - Fast
     - Crossing
   * - Code
     - 41
     - 55
     - 15
     - 14
   * - Worst other output, any lane event (%)
     - 0.57
     - 0.41
     - 0.89
     - 0.88
   * - Of which, lane 0 switched on (%)
     - 0.57
     - 0.41
     - 0.89
     - 0.88
   * - Of which, lane 0 released from ground (%)
     - 0.39
     - 0.23
     - 0.82
     - 0.52
   * - Settling of the other outputs to 0.1% (us)
     - 2.69
     - 3.34
     - 3.21
     - 3.57
   * - Every output at the replica's switch-off (%)
     - 0.007
     - 0.077
     - 0.013
     - 0.002
   * - Every output when ``hold`` rises (%)
     - -0.09
     - -0.04
     - -0.27
     - -0.02
   * - Lane off, current from its output (nA)
     - 0.89
     - 0.76
     - 1.38
     - 0.95
   * - Lane on, within 1% of its current (us)
     - 5.26
     - 6.98
     - 3.50
     - 3.40

Every other output stays within 1% (the rows ``lane_isolation`` and ``replica_switch_off``), and a
lane off draws under 0.1 uA (``lane_off_current``). A lane that is switched on reaches 1% of its
current within 8 us at every corner (``lane_on_time``; 7.0 us at slow, where its local gates
charge slowest through the isolation). A tile that needs the other lanes' exact current should
wait the settling time above after switching or yanking a lane.

Power-down
----------

``pd`` high stops every current of the macro: ``c1`` and ``c2`` are held at the supply, ``vb`` and
``ncas`` at ground, the start-up's pull-down is cut and ``nbias`` is held at ground. The trim
inputs may stay applied. The logic holds ``done``, ``hold``, ``rep_en`` and the comparator's
clock low while ``pd`` is high and keeps the code and ``cal_fail``, so the tile may stop ``clk``.
On release the core restarts through its start-up, and ``nbias`` follows once a copy of the core
current has charged a small capacitor, so the outputs do not follow the whole of the core's own
overshoot.
``hold`` and ``done`` rise 20 and 21 clock edges after the release (at least 5 us at 4 MHz), and
a power-down before ``done`` restarts the search after the same wait. The ``powerdown`` bench
holds the reset code, drives ``pd`` from logic at 1.14 V, powers the macro down for 3 us and then
for 1 us, and reads (the whole run):

.. list-table::
   :header-rows: 1

   * - Quantity
     - Typical
     - Slow
     - Fast
     - Crossing
   * - Supply current in power-down (nA)
     - 17.5
     - 8.86
     - 317.8
     - 24.8
   * - Largest output in power-down (nA)
     - 10.9
     - 3.31
     - 245
     - 36.8
   * - Release to every output within 1% (us)
     - 1.85
     - 2.39
     - 1.45
     - 1.85
   * - Largest overshoot of an output (%)
     - 13.2
     - 15.5
     - 7.0
     - 9.3
   * - Releases after which an output stays off by 1%
     - 0
     - 0
     - 0
     - 0

At the fast corner an output in power-down leaks about 0.25 uA, through its cascodes and bottom
units with every gate at ground, against 11 nA at typical, where the limit of 0.1 uA is set. The
wake's overshoot misses the 10% aimed at, at typical and slow (the pending list); with the legs on
the shared lines it was 1.1% to 2.8% (CI run of 24905fb). While ``hold`` is low through the wake,
the legs' bypasses join their gates to the lines, so the outputs follow ``nbias`` as it comes up.

Noise
-----

The output noise is an estimate from ngspice's ``.noise``, because ngspice has no periodic
noise analysis and its devices are silent in transient. It is the short-circuit noise current of
out0 held at 0.8 V, with the comparator idle, the replica off and ``hold`` high, at the reset code
(42), where the outputs carry 83 uA (slow) to 134 uA (the crossing). The isolation's rhigh strips
are in it with their own noise, which the legs' gate capacitance filters as it filters the shared
lines' noise above about 200 kHz. The figures come from the same run of ``psrr`` and ``noise`` at
commit 099a27a as the ripple figures above.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Typical
     - Slow
     - Fast
     - Crossing
   * - Density at 1 kHz (pA per root Hz)
     - 285.3
     - 267.3
     - 323.3
     - 334.0
   * - Density at 1 MHz (pA per root Hz)
     - 16.2
     - 13.3
     - 21.1
     - 21.2
   * - Total from 10 Hz to 1 GHz (nA rms)
     - 156.1
     - 143.4
     - 177.0
     - 175.7
   * - Total from 10 kHz to 1 GHz (nA rms)
     - 154.2
     - 141.5
     - 174.9
     - 173.4

Before the legs were isolated (commit 0d9cb65) the totals from 10 Hz were 153.9 to 193.7 nA rms
and the density at 1 MHz 35.8 to 44.9 pA per root Hz.

That is about 0.16% rms of the output current. The same bench checks that the kit's rppd
resistors make noise. One core unit gives 1.0006 to 1.0010 times the noise power of a plain
4kT/R resistor of its value at the four corners (``unit_ratio``), so the emitter resistor's noise is in the
estimate.

Model
-----

``model/umabias.va`` gives every output and the replica from the trim pins, the temperature and
the supply, and its terms follow the circuit. The npn pair alone, at equal collector currents of
20 uA, gives ΔVBE = eta (kT/q) ln 8 + V_os, and its own emitter and base resistance adds r_pair
times the current above 20 uA. The emitter resistor is the drawn string,

    R_E = (R_max - code R_u² / (R_u + r_0)) (1 + tc1 dT + tc2 dT²),

where R_u = R_max / 121 is one drawn unit and r_0 is bit 0's switch. A set bit leaves its segment
in parallel with its switch, so each code step takes a little less than R_u off. The OTA's
systematic offset runs Q1's branch slightly below Q2's, which the model carries as a skew
ln(I1/I2) with a temperature term and a term in 1/I, and which also moves the pair voltage by
(kT/q) ln(I1/I2). The mirror copies Q1's branch, five units to a leg, with a gain that drifts with
current and temperature. A linear supply term and the sinks' output conductance and knee complete
each output.

The ``model`` bench fits every term from its own block runs at each corner: the npn pair alone at
0, 27 and 85 C, the core loop over every code at three temperatures and two supplies, the mirror
with one sink, and two sweeps of the output node. It then compares the model with the whole
circuit over all 64 codes. In the whole run the largest difference is 0.25% at typical, 0.20% at
slow, 0.43% at fast and 0.32% at the crossing. The model's defaults are the typical corner's fit (``signoff sim
signoff/umabias.toml model --corner typical`` at commit 0056c79). At 20 uA the pair gives ΔVBE of
50.11, 55.34 and 66.57 mV at 0, 27 and 85 C, 8% steeper than (kT/q) ln 8.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Typical
     - Unit
     - Block run
   * - eta
     - 1.0809
     -
     - pair alone
   * - V_os
     - -2.80
     - mV
     - pair alone
   * - r_pair
     - 13.9
     - ohm
     - pair alone
   * - R_max
     - 4176.9
     - ohm
     - loop
   * - R_u
     - 34.52
     - ohm
     - loop (R_max / 121)
   * - r_0
     - 0.833
     - ohm
     - loop
   * - tc1, tc2
     - 3.45e-5, 3.82e-7
     - 1/K, 1/K²
     - loop
   * - gain
     - 0.98743
     -
     - mirror
   * - a_v
     - 0.0234
     - 1/V
     - loop and mirror at 1.14 V and 1.32 V

R_E is read from Q2's collector current, so R_max and R_u include Q2's 1/β of about 0.15%. r_0 is
0.83 ohm at typical, 0.80 ohm at slow, 0.88 ohm at fast and 0.75 ohm at the crossing, from the
switches' rail of 0.73 V to 0.93 V (0.48 ohm at typical with the gates at a 1.2 V logic rail, at
commit 37c5b42). ``make sweeps`` runs the model over every code at seven temperatures from 0 C to 85
C and four supplies at the three locked corners, in ``doc/sweeps/sweeps.rst``.

.. image:: datasheet_code.png

.. image:: sweeps/sweeps_temperature.png

The search logic passes its bench around the model (126 cases and the Icarus checks, no failure)
and its reset test in Icarus (no output unknown after reset), and the stock OpenROAD flow places
and routes it on sg13g2_stdcell with no violation. Its worst setup slack is 123.0 ns and its
worst hold slack 0.199 ns at the slow and fast Liberty corners with a 5% derate, at 4 MHz, in the
whole run.

The drawn core:

.. image:: umabias_core_layout.png

Sharing the calibration with a later bank
-----------------------------------------

Every current mirrored from the ``nbias`` and ``ncas`` lines carries the trim. A later bank of
sinks on those lines is calibrated with the outputs and needs no search of its own, but its
current follows absolute temperature like theirs. Its legs need an isolation of their own like the
legs here, or their switching moves the outputs through the shared lines. Each extra leg adds its gate capacitance to
``nbias`` (about 1.2 pF a leg of five bottom units, estimated from the gate area), which slows the settling of each trial
code, so a large bank should take its lines through its own copy of the mirror.

A bank of constant currents could share the calibration by adding, to a copy of the trimmed
PTAT current, a CTAT current made from a base-emitter voltage of the core over a second rppd
string switched by the same code in proportion to R_E. The code then cancels the rppd sheet
resistance in both parts, which is the largest term across the corners (234 to 286 ohm per
square). It does not cancel the part of the code that corrects the pair's own spread (the HBT
areas and the OTA's offset, about 4% sigma), which the CTAT part would take on as an error. Such
a bank is neither designed nor simulated here.
