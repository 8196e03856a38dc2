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

RESULTS_TABLE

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
