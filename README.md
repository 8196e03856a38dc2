# Umabias

Umabias is a self-calibrating PTAT bias-current macro for the CML lanes of an optical-link
transceiver on IHP SG13G2. It gives eight 100 uA sinks from the 1.2 V analog rail (1.14 V to
1.32 V, 0 C to 85 C), trimmed at power-up to within 3% against an off-chip 5 kohm resistor.

An npn-only PTAT core (two Q1 units against sixteen Q2 units, so a ratio of 8) sets 20 uA a branch
across a trimmed rppd emitter resistor. A five-transistor OTA with a PMOS input pair holds the two
collectors equal on diode-connected PMOS loads and drives the common bases. A PMOS copy of the
load feeds an NMOS wide-swing cascode mirror, and nine identical legs sink five times the core
current. Eight legs are the outputs. The ninth is a replica that pulls its current through the
off-chip resistor from a 1.2 V reference, so its pin sits at 0.7 V when the current is right. At
power-up a 6-bit successive-approximation search, written in SystemVerilog, trims the emitter
resistor until a StrongARM comparator finds the pin at the 0.7 V reference. The code is then held,
the replica is switched off and the comparator clock stops.

```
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
```

## Results

All figures are from the schematic (no layout is extracted yet), made by one whole run of
`signoff run signoff/umabias.toml` from a clean clone on 2026-12-24, the run that `.ci/run`
makes. Mismatch rows use 30 fixed-seed samples at the slow corner (ss, 1.14 V, 0 C). The other
corners are typical (tt, 1.2 V, 27 C) and fast (ff, 1.32 V, 85 C).

| Row | Limit | Typical | Slow | Fast | Status |
|---|---|---|---|---|---|
| Worst output error after calibration (`calibrate.err_pct`) | at most 3% | 0.017% | 0.75% | 0.071% | met |
| Calibration time (`calibrate.cal_cycles`) | at most 40 cycles | 36 | 36 | 36 | met |
| Calibrated code (`calibrate.code`) | | 39 | 53 | 11 | |
| Supply current after calibration (`calibrate.idd_ua`) | at most 150 uA at typical | 70.1 uA | 69.9 uA | 69.6 uA | met |
| Worst output error, mismatch run (`trim.err_pct`) | at most 3% | | 0.32% to 2.03% | | met |
| Error before trim, mismatch run (`trim.untrimmed_pct`) | reported only | | 10.0% to 23.7% | | |
| Output at code 0, mismatch run (`trim.weakest_ua`) | at most 100 uA | | 51.7 to 60.6 uA | | met |
| Output at code 63, mismatch run (`trim.strongest_ua`) | at least 100 uA | | 107.4 to 125.4 uA | | met |
| Spread of the eight outputs, mismatch run (`trim.spread_pct`) | at most 1.5% (stretch 0.8%) | | 0.20% to 1.00% | | met, stretch missed in 5 of 30 |
| Comparator offset sigma, mismatch run (`comparator.offset_mv`) | at most 2 mV | | 1.11 mV | | met |
| Branch current at the end of the settling wait (`startup.core_ua`) | at least 10 uA | 20.1 uA | 16.7 uA (15.8 uA worst sample) | 26.6 uA | met |
| I(85 C) / I(0 C) at the reset code (`tempco.ratio`) | 1.20 to 1.42 | 1.338 | 1.329 | 1.343 | met |
| Output change from 0.5 V to the supply (`output.load_pct`) | at most 1% | 0.54% | 0.51% | 0.60% | met |
| The same at 85 C after a 0 C calibration (`output.load_hot_pct`) | at most 1% | | 0.47% | | met |
| Output change from 1.14 V to 1.32 V (`output.line_pct`) | at most 1% | 1.50% | 1.77% | 1.35% | missed, pending |
| Loop phase margin (`loop.pm_deg`) | at least 55 degrees | 72.8 | 76.1 | 68.3 | met |
| Loop unity-gain frequency (`loop.ugf_hz`) | | 3.01 MHz | 2.41 MHz | 3.79 MHz | |
| Verilog-A model against the transistors, logic bench, reset test, OpenROAD flow | | | | | not built, pending |

The operating point at the reset code (40), 20 us after a 100 us supply ramp, from
`signoff sim signoff/umabias.toml startup` at each corner (schematic):

| Node | Typical | Slow | Fast |
|---|---|---|---|
| `vb` | 0.727 V | 0.761 V | 0.658 V |
| `c1` | 0.614 V | 0.525 V | 0.755 V |
| `c2` | 0.613 V | 0.524 V | 0.756 V |
| Branch current | 20.09 uA | 16.65 uA | 26.64 uA |

The calibration transient at the typical corner, from the same run, is below. The core starts
as the supply ramp ends, the replica turns on after the reset synchroniser, and each trial code
settles before its strobe. The replica turns off with the final code, the outputs recover from
the dip, and `done` rises two cycles later.

![calibrate at the typical corner](doc/calibrate_typical.png)

## Set-up

```
make          # builds the d_cosim library and runs the calibrate bench at the typical corner
make test     # pytest, then signoff run on every configuration in signoff/, then signoff/pending
```

`make plots` redraws `doc/calibrate_typical.png` from the last typical calibrate run.

## Sign-off

The project needs the `signoff` command, installed on the machine (`signoff help` is its
manual). `signoff run signoff/umabias.toml` runs every bench at the typical, slow and fast corners
and the 30-sample mismatch runs, and judges each figure against the specification's locked
limits in `signoff/umabias.limits.toml`. Its last line is the verdict. Only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which
lists each unmet row with its reason and best figure, and each part that is not built yet.
`SIGNOFF FAIL` and `SIGNOFF ERROR` fail CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | One hand-written SPICE subcircuit a block, and the top level `umabias.spice` |
| `rtl/` | The search logic `umabias_sar.sv` and its d_cosim wrapper |
| `benches/` | ngspice decks, and the Python command bench `trim.py` |
| `measure/` | Measurement code that the benches use |
| `scripts/` | Plotting |
| `signoff/` | The locked limits, the configuration `umabias.toml` and the pending list |
| `tests/` | pytest; `cases/` holds inputs that the project writes |
| `doc/` | Design review, design failure notes and plots |

## Packages

| Package | Use |
|---|---|
| ngspice 45 with XSPICE d_cosim and vlnggen | every simulation |
| Verilator 5 | the search logic inside ngspice |
| IHP SG13G2 PDK 0.3.0 (`$PDK_ROOT/ihp-sg13g2`) | device models and standard cells |
| Python 3 with numpy, scipy and pytest | measurements and their tests |
| matplotlib | plots, outside CI |
| signoff | sign-off |
| make, g++ | the build |
