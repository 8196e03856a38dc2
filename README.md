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

Each leg keeps its gate charge to itself, so one lane can be switched or pulled out of
compliance while the others carry traffic. Its bottom and cascode gates are local nodes, fed from
`nbias` and `ncas` through rhigh strips of about 0.8 Mohm, and a bypass joins them straight to the
lines while the code moves. `hold` opens the bypasses once the final code has settled, so a lane
that is enabled, disabled, pulled to ground or released takes its charge from its own gates. The
mirror's input leg runs at 1.5 times the core current for a stiffer `nbias`. A lane enable (`en0`
to `en7`, and `rep_en` for the replica) first opens the leg's series path, then grounds its local
gates and pulls its mid node up, so a lane off draws almost nothing from its output and nothing
from the shared lines. While the lane is on, a keeper holds the middle of the bottom gate's
two-device ground path on `nbias`, so that switch's leakage does not drop across the isolation.
The enables, `rep_en` and `hold` enter through level shifters whose first stages run on a low
rail (`umabias_inputs`), so tile logic on any rail from 1.14 V to 1.32 V draws no static current
from them.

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
   MP1 (diode)  MP2 (diode)                  MP3 (1.5 copies of MP1)
        |c1          |c2                          | 30 uA
    2 x Q1       16 x Q2         vb <-- OTA(+c1, -c2) <-- start-up
   (all bases on vb)                              v
        |            |                    cascode mirror input --> nbias, ncas
       vss        R_E(trim[5:0])                  |   (to each leg through rhigh, bypassed while hold is low)
                     |                  9 x leg, 5 units against 1.5, each with its enable:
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
| `hold` | digital in | High once the code is final: opens the legs' bypasses, so each lane keeps its gate charge |
| `pd` | digital in | High: every current of the macro stops |
| `en0` to `en7` | digital in | Lane enables, high for the lane to sink its current |
| `cmp_clk` | digital in | Comparator strobe |
| `cmp_out` | digital out | High while the pin is above the trip point (current still too low) |

The search logic `umabias_sar` takes `clk`, `rst_n`, `pd` and `cmp_out`, and drives `trim[5:0]`,
`rep_en`, `cmp_clk`, `hold`, `done` and `cal_fail`. The tile drives `pd` to both, and its supply
monitor must release `rst_n` within one clock period of `vdd` passing 1.14 V (250 ns at 4 MHz),
because the search takes 39 of the 40 cycles that calibration may take and a later release adds its
delay. Every digital input of the macro may come from logic on any rail from 1.14 V to 1.32 V, the
analog rail included, and every bench drives them from kit buffers on `vdd`, except `powerdown`,
which drives `pd`, `hold` and the enables from logic at 1.14 V. The trim inputs and `pd` have input
stages below the lowest logic high, and the enables, `rep_en` and `hold` first stages on a rail of
two NMOS diodes fed from `vdd` through rhigh (`umabias_inputs`), below the lowest logic high, so no
input draws static current from a logic high below `vdd`.

## The drawn core

The core (`umabias_core`: the npn pair, the emitter resistor with its six bypass switches, and the
loads MP1 and MP2) is drawn by `layout/umabias_core.py` and takes 7565.5 um² (about 94 um by
81 um). The 18 npns sit in a 3 by 6 array with the two Q1 units at its centre, inside a ring of 22
dummies. Each dummy is the kit's npn cell without its emitter window, so the active units see the
same base, collector and isolation around them, and the extraction holds no idle npns, whose
self-heating made every operating point at 85 C slow and fragile. The 35 rppd units of the emitter resistor stand in one row in one orientation,
with a dummy at each end, above the 63 switch devices. The loads are interdigitated (D A B B A A B
B A D) on their own n-tap. `signoff run signoff/umabias_core.toml` runs the kit's DRC deck, LVS by
Magic and netgen, and the core's own row on the extracted netlist. Our own `layout/rules.py` also
measures LU.b (largest distance from N+ to a substrate tie: 5.95 um) and the wide-metal space
rules (smallest space beside a wide line: 0.25 um on Metal2, against 0.24 um) on the GDS.

![the drawn core](doc/umabias_core_layout.png)

## Results

The datasheet for a lane-tile integrator is `doc/datasheet.rst`.

Every figure below comes from one whole `signoff run signoff/umabias.toml` of commit 781ede3 on
2026-12-25 (spec items 1269 s, the three planted faults 360 s, on 8 cores), which ended in
`SIGNOFF PASS`. `.ci/run` on a clean clone of commit 1015bc9 with an empty HOME took 27 min 58 s
on 8 cores, gave the same figures and ended in `SIGNOFF PASS` for both configurations, with
`lane_on_time` met at 6.98 us (slow). The design is the same in the commits after 781ede3; the configuration differs only
in the order of the project's rows and in the row `lane_on_time`, added later and judged here on
the same run's figure. The core is simulated from its extracted
layout (capacitance only) and the other blocks from their schematics. Mismatch rows use 30
fixed-seed samples. The corners are typical (tt, 1.2 V, 27 C), slow (ss, wcs passives and HBTs,
1.14 V, 0 C), fast (ff, bcs passives and HBTs, 1.32 V, 85 C), and our own crossing (ss, bcs
passives and HBTs, 1.14 V, 85 C), where every row without a corner list runs. The trim inputs,
`hold` and the enables come from kit buffers on `vdd` in every bench, as from logic on the analog
rail, and `powerdown` drives `pd`, `hold` and the enables from logic at 1.14 V.

| Row | Limit | Typical | Slow | Fast | Crossing | Status |
|---|---|---|---|---|---|---|
| Worst output error after calibration (`calibrate.err_pct`) | at most 3% | 0.11% | 0.92% | 0.22% | 0.17% | met |
| Calibration time (`calibrate.cal_cycles`) | at most 40 cycles | 39 | 39 | 39 | 39 | met |
| Calibrated code (`calibrate.code`) | | 42 | 55 | 16 | 15 | |
| `cal_fail` after a good calibration (`calibrate.cal_fail`) | 0 | 0 | 0 | 0 | 0 | met |
| Supply current after calibration (`calibrate.idd_ua`) | at most 150 uA at typical | 96.1 uA | 94.1 uA | 98.9 uA | 95.7 uA | met |
| Worst output error, mismatch run (`trim.err_pct`) | at most 3% | | 0.32% to 2.71% | 0.29% to 1.60% | | met, grown (pending) |
| `cal_fail` of the replayed search, mismatch run (`trim.cal_fail`) | 0 | | 0 in 30 samples | 0 in 30 samples | | met |
| Error before trim, mismatch run (`trim.untrimmed_pct`) | reported only | | 12.6% to 25.7% | 20.7% to 41.5% | | |
| Output at code 0, mismatch run (`trim.weakest_ua`) | at most 100 uA | | 48.9 to 57.7 uA | 79.2 to 93.0 uA | | met |
| Output at code 63, mismatch run (`trim.strongest_ua`) | at least 100 uA | | 101.6 to 118.6 uA | 163.3 to 190.2 uA | | met |
| Spread of the eight outputs, mismatch run (`trim.spread_pct`) | at most 1.5% (stretch 0.8%) | | 0.31% to 0.82% | 0.24% to 0.64% | | met, stretch missed in 1 sample |
| Comparator offset sigma, mismatch run (`comparator.offset_mv`) | at most 2 mV | | 1.11 mV | | | met |
| Branch current at the end of the settling wait (`startup.core_ua`) | at least 10 uA | 20.2 uA | 16.8 uA (15.1 uA worst sample) | 26.7 uA | 26.9 uA | met |
| Start-up overshoot of the core current (`startup.overshoot_pct`) | reported only | 25% | 20% | 18% | 3.2% | |
| Error after release from the collapsed and the zero state (`recovery.error_pct`) | at most 1% | below 1e-6 % | below 1e-6 % | below 1e-6 % | below 1e-6 % | met |
| I(85 C) / I(0 C) at the reset code (`tempco.ratio`) | 1.20 to 1.42 | 1.333 | 1.323 | 1.338 | 1.335 | met |
| Output change from 0.5 V to the supply (`output.load_pct`) | at most 1% | 0.53% | 0.51% | 0.59% | 0.50% | met |
| The same at 85 C after a 0 C calibration (`output.load_hot_pct`) | at most 1% | | 0.47% | | | met |
| Output change from 1.14 V to 1.32 V, worst of code 0, the code found at 0 C and code 63 (`output.line_pct`) | at most 1% | 0.67% | 0.70% | 0.67% | 0.75% | met |
| Loop phase margin (`loop.pm_deg`) | at least 55 degrees | 67.6 | 71.5 | 62.6 | 62.0 | met |
| Loop unity-gain frequency (`loop.ugf_hz`) | | 3.01 MHz | 2.46 MHz | 3.73 MHz | 3.76 MHz | |
| Verilog-A model against the transistors, all 64 codes and every output (`model.err_pct`) | at most 1% | 0.25% | 0.20% | 0.43% | 0.32% | met |
| Supply current in power-down, `pd` from logic at 1.14 V (`powerdown.idd_pd_ua`) | at most 1 uA at typical | 17.5 nA | 8.9 nA | 318 nA | 24.8 nA | met |
| Largest output in power-down (`powerdown.out_pd_ua`) | at most 0.1 uA at typical | 10.9 nA | 3.3 nA | 245 nA | 36.8 nA | met |
| Release of `pd` to every output within 1% (`powerdown.wake_us`) | at most 5 us | 1.85 us | 2.39 us | 1.45 us | 1.85 us | met |
| Largest output overshoot on the wake (`powerdown.overshoot_pct`) | reported, aim 10% | 13.2% | 15.5% | 7.0% | 9.3% | aim missed at typical and slow |
| Releases after which an output stays off by 1% (`powerdown.wake_failures`) | 0 | 0 | 0 | 0 | 0 | met |
| Other outputs during a lane's disable, enable, pull to ground and release (`lane_step.worst_pct`) | at most 1% | 0.57% | 0.41% | 0.89% | 0.88% | met |
| Every output at the replica's switch-off (`lane_step.replica_pct`) | at most 1% | 0.007% | 0.077% | 0.013% | 0.002% | met |
| Current from a disabled lane's output (`lane_step.off_ua`) | at most 0.1 uA at typical | 0.9 nA | 0.8 nA | 1.4 nA | 0.9 nA | met |
| A lane switched on, to within 1% of its current (`lane_step.on_us`) | at most 8 us, as the datasheet states | 5.3 us | 7.0 us | 3.5 us | 3.4 us | met |
| Supply dip across the first and across bit 2's strobe (`calibrate_dip`) | code within one step, or `cal_fail` | 42 and 42 (the second found by a new search) | | | | met |
| `cal_fail` with the pin open, and with it shorted to its 1.2 V reference (`pin_fault`) | 1 | 1 and 1 | | | | met |
| Code held after `done` with the pin open or shorted (`pin_fault`) | the reset code, 42 | 42 and 42 | | | | met |
| Clock cycles to `done` with the pin open, the longest search (`pin_fault`) | at most 40 | 39 | | | | met |
| Code and cycles of the search against patterned decisions (`sequence`) | code 45, at most 40 edges | 45, 39 | | | | met |
| Failed cases of the logic bench around the model (`logic.failures`) | none | 0 of 126 cases and the Icarus checks | | | | met |
| Unknown outputs after reset and power-down in Icarus (`logic.unknown_outputs`) | none | 0 | | | | met |
| Routing and DRC violations after the OpenROAD flow (`flow.violations`) | none | 0 | | | | met |
| Worst setup slack, slow and fast Liberty corners, 5% derate (`flow.setup_slack_ns`) | at least 0 ns | 123.0 ns | | | | met |
| Worst hold slack, slow and fast Liberty corners, 5% derate (`flow.hold_slack_ns`) | at least 0 ns | 0.199 ns | | | | met |

The fast-corner mismatch columns are the project row `reach_weak_fast` and the other figures of
the same 30-sample `trim` run. The worst margins of the trim span are 6.95% at code 0 (fast) and
1.56% at code 63 (slow), short of the 3% that the strong end should keep (`signoff/pending`). The
fixed part of the emitter resistor was moved for code 63 (design review R38), which gave 3.1% on
the draw of a whole run of 194a09c, but each netlist change gives the samples a new draw: the CI
run of 24905fb kept 2.2% and this draw 1.56%. The worst error after trim grew on this draw from
1.844% (CI run of 24905fb) to 2.708% (slow, sample 6), while the outputs' offset from the replica
over the 30 samples stayed as it was (`signoff/pending`, and the failure notes). Code 63 gives the
worst line change at every corner; at code 0 it is 0.47% to 0.49%. The logic and flow figures come from the model and the RTL,
which no analog corner bears on, so they stand under typical. The flow's KLayout run also reports
15 chip-level density errors (global density and the 800 um window coverage), which a 160 um
block cannot meet before the chip's own fill. The flow bench prints their count and leaves them
out of `violations`, and counts every other rule. The flow's `make lvs` fails as installed and is
not run.

The supply-ripple and noise benches have no row, so the whole run leaves them out. The datasheet
gives their figures from a run of those two benches alone at commit 099a27a.

The drawn core's own configuration gives, on its extracted netlist, `core.ratio` (I(85 C) /
I(0 C) of a core branch at the reset code, limit 1.20 to 1.42) of 1.3341 at typical, 1.3263 at
slow and 1.3395 at fast, in a whole `signoff run signoff/umabias_core.toml` of the same commit
(`SIGNOFF PASS`, its planted layout fault caught by LVS).

The operating point at the reset code (42), 20 us after a 100 us supply ramp, from the same run of
the `startup` bench (extracted core):

| Node | Typical | Slow | Fast | Crossing |
|---|---|---|---|---|
| `vb` | 0.727 V | 0.761 V | 0.658 V | 0.658 V |
| `c1` | 0.613 V | 0.524 V | 0.755 V | 0.469 V |
| `c2` | 0.613 V | 0.523 V | 0.756 V | 0.471 V |
| Branch current | 20.20 uA | 16.80 uA | 26.72 uA | 26.94 uA |

Every bench was also run once at nine crossings of the ranges (slow and cold at 1.32 V, fast at
1.14 V cold and hot, and passives and HBTs against the transistors both ways, cold and hot).
`doc/crossings.rst` records every figure, the command that made it and every failure, from
commit 099a27a (`make crossings`, 36 minutes on 4 cores). Every row was met there but
`powerdown_outputs`, whose 0.1 uA is set at typical: with ff devices at 85 C an output in
power-down leaks 0.245 uA at 1.32 V (ff, wcs) as at the fast corner. The other outputs moved by at
most 0.88% on a lane event (ff, bcs, 1.14 V, 85 C), the worst line change was 0.75% (ss, bcs, 1.14
V, 0 C), the largest start-up overshoot of the core 79.7% (ff, wcs, 1.32 V, 0 C) and the largest
overshoot on the wake from power-down 18.8% (ss, bcs, 1.14 V, 0 C).

The calibration transient at the typical corner below is from the same whole run of 781ede3.
The supply ramps up in 2 us and the core starts; the outputs follow under 1 us later, once
`nbias` is released, and overshoot to 107.2 uA at 3.08 us (the spike within the first 0.1 ns is the
bench's start with every node at zero under `uic`). The replica turns on after the reset
synchroniser, and each trial code settles before its strobe, the last of them the final check's
c - 1 and c + 2. `hold` rises two cycles after the final code, so the replica's switch-off on
the next edge leaves no mark on the outputs, and `done` rises two cycles later with `cal_fail`
low.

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
`psrr` alone, which the whole run leaves out: `signoff sim signoff/umabias.toml psrr noise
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
