# Umabias

Umabias is a self-calibrating PTAT bias-current macro for the CML lanes of an optical-link
transceiver on IHP SG13G2. It gives eight 100 uA sinks from the 1.2 V analog rail (1.14 V to
1.32 V, 0 C to 85 C), trimmed at power-up to within 3% against an off-chip 5 kohm resistor.

An npn-only PTAT core (two Q1 units against sixteen Q2 units, so a ratio of 8) sets 20 uA a branch
across a trimmed rppd emitter resistor. A five-transistor OTA with a PMOS input pair holds the two
collectors equal on diode-connected PMOS loads and drives the common bases. Its tail takes its
gate from c2, so it follows the core current without growing when c1 collapses. The pair's well is
on the supply, so body effect gives the output-side device more voltage at 1.14 V. A PMOS copy of
the load, cascoded from a gate a fixed VSG below the supply, feeds an NMOS wide-swing cascode
mirror, and nine identical legs sink five times the core current. Eight legs are the outputs. The
ninth is a replica that pulls its current through the off-chip resistor from a 1.2 V reference,
so its pin sits at 0.7 V when the current is right. At power-up a 6-bit successive-approximation
search, written in SystemVerilog, trims the emitter resistor until a StrongARM comparator finds
the pin at the 0.7 V reference. The search starts from the reset code 42. A final check then
reads the code below the one found as too low and the code two above as too high, so that a
search upset by a supply dip is run again instead of ending on a wrong code. The code is then
held, `hold` rises, the replica is switched off and the comparator clock stops. If the search
cannot bring the pin to the reference inside the code range (the resistor missing, or the pin
shorted), the logic puts back the reset code and raises `cal_fail` with `done`.

The six bypass switches of the emitter resistor are driven inside the macro, by two inverters a
bit on a rail of their own (`umabias_trimdrive`). A copy of half the core current into two NMOS
diodes sets that rail near 0.73 V (fast) to 0.93 V (slow), below the lowest supply, so the
switches' on-resistance does not follow `vdd`. The trim inputs can therefore come from logic on
any rail, the analog rail included, which is how every bench drives them.

Each lane has an enable (`en0` to `en7`, and `rep_en` for the replica), which switches its
cascode gates between `ncas` and ground. The legs still hang their gates straight on the shared
`nbias` and `ncas` lines, so a lane that is enabled, disabled, pulled to ground or released moves
the other outputs by up to 12% for about a microsecond, and a lane off still leaks about 0.1 uA.
The lanes are therefore not yet independent, and the rows that ask for it stand in
`signoff/pending`. The logic already drives `hold` (high once the code is final), which the
macro takes as a pin but does not use yet. A design with each leg's gates isolated behind rhigh
strips and bypassed while `hold` is low met those rows at every corner, but was not landed,
because its operating points did not solve in the `output` and `tempco` benches and it came up
too late at the slow corner (`doc/failures.rst`).

`pd` powers the macro down (`umabias_power`). Its input stage sits on a rail one diode below the
supply, followed by a level shifter. In power-down `c1` and `c2` are held at the supply, `vb` and
`ncas` at ground and the start-up's pull-down is cut, which stops the core, the OTA, the trim
drive, the copies and the start-up. `nbias` is held at ground until a copy of the core current has
charged a small capacitor after the release, so the outputs do not follow the core's own
start-up. The logic keeps the code and `cal_fail` through a power-down, holds `done` and `hold`
low, and raises them again 20 and 21 clock edges after the release. A power-down before `done`
restarts the search after that wait.

```
        vdd                                      vdd
   MP1 (diode)  MP2 (diode)                  MP3 (copy of MP1)
        |c1          |c2                          | 20 uA
    2 x Q1       16 x Q2         vb <-- OTA(+c1, -c2) <-- start-up
   (all bases on vb)                              v
        |            |                    cascode mirror input --> nbias, ncas
       vss        R_E(trim[5:0])                  |
                     |                  9 x leg, gain 5, each with its enable:
                    vss                 out0..out7 (en0..en7) and the replica (rep_en) to rext
   pd --> umabias_power: clamps c1, c2, vb, ncas, nbias and the start-up while down        |
   vref_rext 1.2 V -- 5 kohm (off-chip) -- rext -- comparator (vs vref 0.7 V) -- cmp_out -- SAR logic -- trim[5:0], hold
```

## Pins

| Pin of `umabias` | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.2 V analog rail (1.14 V to 1.32 V) and ground |
| `out0` to `out7` | analog out | 100 uA sinks, for a node from 0.5 V to `vdd` |
| `rext` | analog | Replica leg, to the pad of the off-chip 5 kohm resistor, whose other end is at 1.2 V |
| `vref` | analog in | Comparator threshold, 0.7 V |
| `trim0` to `trim5` | digital in | Trim code, 0 the weakest current and 63 the strongest |
| `rep_en` | digital in | Replica enable, high during the search |
| `hold` | digital in | High once the code is final. Driven by the logic, and not used by the legs yet |
| `pd` | digital in | High: every current of the macro stops |
| `en0` to `en7` | digital in | Lane enables, high for the lane to sink its current |
| `cmp_clk` | digital in | Comparator strobe |
| `cmp_out` | digital out | High while the pin is above the trip point (current still too low) |

The search logic `umabias_sar` takes `clk`, `rst_n`, `pd` and `cmp_out`, and drives `trim[5:0]`,
`rep_en`, `cmp_clk`, `hold`, `done` and `cal_fail`. The tile drives `pd` to both. Every digital
input of the macro may come from logic on any rail from 1.14 V to 1.32 V, the analog rail
included, and every bench drives them from kit buffers on `vdd`. The trim inputs and `pd` draw
no static current from a logic high below `vdd`. The enables and `rep_en` still meet an
inverter on `vdd`, which draws about 94 nA at the fast corner from a 1.14 V high into a 1.32 V
macro (the quiet input stages came with the isolated legs and were not landed).

## The drawn core

The core (`umabias_core`: the npn pair, the emitter resistor with its six bypass switches, and the
loads MP1 and MP2) is drawn by `layout/umabias_core.py` and takes 7565.5 um² (about 94 um by
81 um). The 18 npns sit in a 3 by 6 array with the two Q1 units at its centre, inside a ring of 22
shorted dummies. The 35 rppd units of the emitter resistor stand in one row in one orientation,
with a dummy at each end, above the 63 switch devices. The loads are interdigitated (D A B B A A B
B A D) on their own n-tap. `signoff run signoff/umabias_core.toml` runs the kit's DRC deck, LVS by
Magic and netgen, and the core's own row on the extracted netlist. Our own `layout/rules.py` also
measures LU.b (largest distance from N+ to a substrate tie: 5.95 um) and the wide-metal space
rules (smallest space beside a wide line: 0.25 um on Metal2, against 0.24 um) on the GDS.

![the drawn core](doc/umabias_core_layout.png)

## Results

The datasheet for a lane-tile integrator is `doc/datasheet.rst`.

Every figure below comes from one whole `signoff run signoff/umabias.toml` from a clean clone of
commit 3f45bcf on 2026-12-25, the run that `.ci/run` makes with an empty HOME (37 min 3 s on 8
cores for the whole CI, with both configurations ending in SIGNOFF PASS and the three planted
faults of umabias.toml caught). The core is simulated from its extracted layout (capacitance
only) and the other blocks from their schematics. Mismatch rows use 30 fixed-seed samples. The
corners are typical (tt, 1.2 V, 27 C), slow (ss, wcs passives and HBTs, 1.14 V, 0 C), fast (ff,
bcs passives and HBTs, 1.32 V, 85 C), and our own crossing (ss, bcs passives and HBTs, 1.14 V,
85 C), where every row without a corner list runs. The trim inputs come from kit buffers on
`vdd` in every bench, as from logic on the analog rail.

| Row | Limit | Typical | Slow | Fast | Crossing | Status |
|---|---|---|---|---|---|---|
| Worst output error after calibration (`calibrate.err_pct`) | at most 3% | 0.25% | 0.12% | 0.42% | 0.36% | met |
| Calibration time (`calibrate.cal_cycles`) | at most 40 cycles | 36 | 36 | 36 | 36 | met |
| Calibrated code (`calibrate.code`) | | 43 | 57 | 16 | 16 | |
| `cal_fail` after a good calibration (`calibrate.cal_fail`) | 0 | 0 | 0 | 0 | 0 | met |
| Supply current after calibration (`calibrate.idd_ua`) | at most 150 uA at typical | 85.2 uA | 85.2 uA | 85.3 uA | 84.6 uA | met |
| Worst output error, mismatch run (`trim.err_pct`) | at most 3% | | 0.32% to 2.07% | 0.32% to 1.46% | | met |
| `cal_fail` of the replayed search, mismatch run (`trim.cal_fail`) | 0 | | 0 in 30 samples | 0 in 30 samples | | met |
| Error before trim, mismatch run (`trim.untrimmed_pct`) | reported only | | 11.3% to 25.5% | 24.1% to 45.5% | | |
| Output at code 0, mismatch run (`trim.weakest_ua`) | at most 100 uA | | 49.0 to 58.5 uA | 81.7 to 96.1 uA | | met |
| Output at code 63, mismatch run (`trim.strongest_ua`) | at least 100 uA | | 101.8 to 120.5 uA | 167.2 to 195.9 uA | | met |
| Spread of the eight outputs, mismatch run (`trim.spread_pct`) | at most 1.5% (stretch 0.8%) | | 0.16% to 0.89% | 0.12% to 0.70% | | met, stretch missed in 1 sample |
| Comparator offset sigma, mismatch run (`comparator.offset_mv`) | at most 2 mV | | 1.11 mV | | | met |
| Branch current at the end of the settling wait (`startup.core_ua`) | at least 10 uA | 20.0 uA | 16.6 uA (15.5 uA worst sample) | 26.5 uA | 26.7 uA | met |
| Start-up overshoot of the core current (`startup.overshoot_pct`) | reported only | 92% | 139% | 32% | 38% | |
| Error after release from the collapsed and the zero state (`recovery.error_pct`) | at most 1% | below 1e-6 % | below 1e-6 % | below 1e-6 % | below 1e-6 % | met |
| I(85 C) / I(0 C) at the reset code (`tempco.ratio`) | 1.20 to 1.42 | 1.353 | 1.343 | 1.360 | 1.355 | met |
| Output change from 0.5 V to the supply (`output.load_pct`) | at most 1% | 0.53% | 0.50% | 0.59% | 0.50% | met |
| The same at 85 C after a 0 C calibration (`output.load_hot_pct`) | at most 1% | | 0.47% | | | met |
| Output change from 1.14 V to 1.32 V, worst of code 0, the code found at 0 C and code 63 (`output.line_pct`) | at most 1% | 0.64% | 0.66% | 0.64% | 0.71% | met |
| Loop phase margin (`loop.pm_deg`) | at least 55 degrees | 69.4 | 73.0 | 64.6 | 64.1 | met |
| Loop unity-gain frequency (`loop.ugf_hz`) | | 2.98 MHz | 2.43 MHz | 3.70 MHz | 3.73 MHz | |
| Verilog-A model against the transistors, all 64 codes and every output (`model.err_pct`) | at most 1% | 0.25% | 0.26% | 0.31% | 0.25% | met |
| `cal_fail` with the pin open, and with it shorted to its 1.2 V reference (`pin_fault`) | 1 | 1 and 1 | | | | met |
| Code held after `done` with the pin open or shorted (`pin_fault`) | the reset code, 42 | 42 and 42 | | | | met |
| Clock cycles to `done` with the pin open, the longest search (`pin_fault`) | at most 40 | 39 | | | | met |
| Code and cycles of the search against patterned decisions (`sequence`) | code 45, at most 37 edges | 45, 36 | | | | met |
| Failed cases of the logic bench around the model (`logic.failures`) | none | 0 of 98 cases and the Icarus checks | | | | met |
| Unknown outputs after reset in Icarus (`logic.unknown_outputs`) | none | 0 | | | | met |
| Routing and DRC violations after the OpenROAD flow (`flow.violations`) | none | 0 | | | | met |
| Worst setup slack, slow and fast Liberty corners, 5% derate (`flow.setup_slack_ns`) | at least 0 ns | 123.2 ns | | | | met |
| Worst hold slack, slow and fast Liberty corners, 5% derate (`flow.hold_slack_ns`) | at least 0 ns | 0.205 ns | | | | met |

The fast-corner mismatch columns are the project row `reach_weak_fast` and the other figures of
the same 30-sample `trim` run. The worst margins of the trim span are 3.9% at code 0 (fast) and
1.8% at code 63 (slow). Code 63 gives the worst line change at every corner; at code 0 it is
0.45% to 0.46%. With the pin open or shorted the outputs carry 98.5 uA, the reset code's current
at typical. The logic and flow figures come from the model and the RTL, which no analog corner
bears on, so they stand under typical. The flow's KLayout run also reports 15 chip-level density
errors (global density and the 800 um window coverage), which a 130 um block cannot meet before
the chip's own fill. The flow bench prints their count and leaves them out of `violations`, and
counts every other rule. The flow's `make lvs` fails as installed and is not run.

The supply-ripple, lane-step and noise benches have no row, so the whole run leaves them out;
the datasheet gives their figures from runs of those benches alone at commit 6d557c2, which has
the same circuits: up to 16.9 uA/V of ripple sensitivity near 3 MHz, up to 11.6% on the other
outputs for 0.92 us when one lane is pulled to ground, and about 0.17% rms of noise.

The drawn core's own configuration gives, on its extracted netlist, `core.ratio` (I(85 C) /
I(0 C) of a core branch at the reset code, limit 1.20 to 1.42) of 1.3341 at typical, 1.3264 at
slow and 1.3396 at fast, in the same CI run. Magic extracts 617 fF of wiring capacitance.

The operating point at the reset code (42), 20 us after a 100 us supply ramp, from the same run of
the `startup` bench (extracted core):

| Node | Typical | Slow | Fast | Crossing |
|---|---|---|---|---|
| `vb` | 0.727 V | 0.761 V | 0.657 V | 0.658 V |
| `c1` | 0.614 V | 0.525 V | 0.757 V | 0.471 V |
| `c2` | 0.614 V | 0.524 V | 0.758 V | 0.473 V |
| Branch current | 19.98 uA | 16.62 uA | 26.45 uA | 26.65 uA |

Every bench was also run once at nine crossings of the ranges (slow and cold at 1.32 V, fast at
1.14 V cold and hot, and passives and HBTs against the transistors both ways, cold and hot).
`doc/crossings.rst` records every figure, the command that made it and every failure, from
commit 40c0968: every row met there, the worst line change was 0.74% (ff, wcs, 1.32 V, 0 C) and
the largest start-up overshoot of the core 106% (ss, wcs, 1.32 V, 0 C). That record is older than
the switch drive, the longer OTA pair and the line change at every code, and has not been run
again since.

The calibration transient at the typical corner, from the same run (extracted core), is below.
The core starts as the 2 us supply ramp ends and the outputs overshoot to 133 uA 0.24 us later
(the spike within the first 0.1 ns is the bench's start with every node at zero under `uic`). The replica turns on after the reset synchroniser, and each trial
code settles before its strobe. The replica turns off with the final code, the outputs recover
from the dip, and `done` rises two cycles later with `cal_fail` low.

![calibrate at the typical corner](doc/calibrate_typical.png)

## Set-up

```
make          # builds the d_cosim library and runs the calibrate bench at the typical corner
make layout   # writes build/layout/umabias_core.gds from layout/umabias_core.py
make test     # pytest, our own rule script on the drawn core, then signoff run on every
              # configuration in signoff/, then signoff/pending
make crossings  # outside CI: every bench once at the crossings, written to doc/crossings.rst
make sweeps     # outside CI: the model bench at three corners, then the model over every code,
                # temperature and supply, written to doc/sweeps/
make flow       # the OpenROAD flow of the search logic alone, into build/flow
```

`make plots` redraws `doc/calibrate_typical.png` and the datasheet's curves from the last whole
signoff run (`RUN=` names another run's spec folder). The supply-ripple curve comes from a run of
`psrr` alone, which the whole run leaves out: `signoff sim signoff/umabias.toml psrr lane_step
--corner typical,slow,fast,crossing --out build/signoff/doc_ripple` (`PSRR_RUN=` names another).
`$PYTHON_EXE scripts/plot_layout.py` draws `doc/umabias_core_layout.png` from the GDS.

## Sign-off

The project needs the `signoff` command, installed on the machine (`signoff help` is its
manual). `signoff run signoff/umabias.toml` runs every bench at the typical, slow and fast corners
and at our own crossing corner, and the 30-sample mismatch runs, with the core extracted from its
layout, and judges each figure against the specification's locked limits in
`signoff/umabias.limits.toml` and our own rows. It also plants three faults in copies of the
project (a sink of four bottom units, the comparator's inputs swapped, and the replica left on
after the final code) and requires each to fail its row. `signoff run signoff/umabias_core.toml`
checks the drawn core (DRC, LVS, extraction, its planted layout fault) and runs its row against
`signoff/umabias_core.limits.toml`. Both end in `SIGNOFF PASS`. The last line of each is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which
lists each unmet row with its reason and best figure, and each part that is not built yet.
`SIGNOFF FAIL` and `SIGNOFF ERROR` fail CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | One hand-written SPICE subcircuit a block, and the top level `umabias.spice` |
| `rtl/` | The search logic `umabias_sar.sv` and its d_cosim wrapper |
| `model/` | The Verilog-A model `umabias.va` and the clocked comparator model that the logic bench uses |
| `flow/` | The OpenROAD flow script of the search logic, its configuration and constraints |
| `benches/` | ngspice decks, and the Python command benches (`trim.py`, `tempco.py`, `output.py`, `core.py`, `model.py`, `logic.py` with its Icarus testbench `logic_reset_tb.sv`, `flow.py`, `pin_fault.py`, `psrr.py`, `lane_step.py`, and `seeded.py`, which seeds every node of a deck from a start-up transient) |
| `layout/` | The core's klayout.db script and our own rule script `rules.py` |
| `measure/` | Measurement code that the benches use |
| `scripts/` | Plotting, and `crossings.py`, which writes `doc/crossings.rst` |
| `signoff/` | The locked limits, the configurations `umabias.toml` and `umabias_core.toml`, and the pending list |
| `tests/` | pytest; `faults/` holds the planted faults as patches |
| `doc/` | The datasheet `datasheet.rst`, the design review, design failure notes, the crossings record, the model sweeps and plots |

## Packages

| Package | Use |
|---|---|
| ngspice 45 with XSPICE d_cosim and vlnggen | every simulation |
| Verilator 5 | the search logic inside ngspice |
| IHP SG13G2 PDK 0.3.0 (`$PDK_ROOT/ihp-sg13g2`) | device models and standard cells |
| Python 3 with numpy, scipy and pytest | measurements and their tests |
| KLayout 0.30 (its Python module in `$PYTHON_EXE`) with the kit's PCells | the core's layout, our rule script and the layout plot; the kit's DRC deck inside signoff |
| Magic and Netgen | LVS and extraction inside signoff |
| OpenVAF | compiles the Verilog-A model and the logic bench's comparator model for ngspice |
| Icarus Verilog 13 (iverilog, vvp) | the reset test of the search logic |
| Yosys with its built-in `read_slang` | synthesis of the search logic inside the OpenROAD flow |
| OpenROAD with OpenROAD-flow-scripts (`$FLOW_HOME`) | placement, clock tree, routing, the kit's DRC and timing of the search logic (`flow/run.sh`) |
| matplotlib | plots, outside CI |
| signoff | sign-off |
| make, g++ | the build |
