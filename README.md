# mamut-edge

mamut-edge is a power-gated impulse-UWB transmitter macro on SKY130 (1.8 V, supply 1.62 to 1.98 V, 0 to 70 C) for the uplink of a remotely powered RFID tag. A rising CK samples DATA. A one wakes the pulse path, which sends one pulse in the 3.1 to 5 GHz band into the 50 Ω antenna port and puts itself back to sleep. A zero leaves the macro asleep.

The design uses multi-threshold power management. Only the timing-critical edge combiner uses low-threshold devices (nfet_01v8_lvt), and it runs from virtual rails that exist only while a pulse is made. The always-on power manager, switches and driver use nfet_01v8 and pfet_01v8.

```
  CK, DATA --> pm (wake latch, RC wait, DONE tap, PM/PMB drivers) --PM, PMB--+
                 | CKD                                                      |
                 |     core +-----------------------------------------------v----------------+
                 +--------->| switches (header, footer) --VVDD, VGND--> combiner (LVT, MIM)   |
                            |                                            | NANDB              |
                            | driver: NOR(NANDB, not CKD), taper, thin switch + thick cascode,|
                            | C1                                                              |
                            +---------------------------------+-------------------------------+
                                                              | DRAIN, FOUT
  VDD -- bypass (MOS bank, damped branch)          filter (L1, Bessel-Thomson ladder, Q 12) --> RFOUT (50 Ω)
```

## Ports

| port | direction | function |
|---|---|---|
| CK | input | bit clock, 1 Mb/s nominal, rising edge samples DATA |
| DATA | input | bit to send, changed on CK's falling edge |
| RFOUT | output | 50 Ω antenna port, AC-coupled |
| VDD | supply | 1.62 to 1.98 V, through at most 1 nH and 0.2 Ω of supply connection |
| VSS | ground | substrate and every ground |

## Results

The figures below come from `bash .ci/run` with an empty HOME on a fresh clone of commit 2bb9c9a, which took 8 min 57 s on 8 cores. Every whole-macro testbench simulates the drawn and extracted core (capacitance only), with the power manager, the bypass and the filter as schematics. The core's configuration ended SIGNOFF PASS and the macro's SIGNOFF OPEN, with only the model's agreement row open.

| row | limit | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| pattern errors (pattern) | 0 | 0 | 0 | 0 | 0 | 0 |
| swing (pulse, Vpp) | at least 0.8 | 1.32 | 1.04 | 0.930 | 0.993 | 1.38 |
| -10 dB low edge (pulse, GHz) | at least 3.1 | 3.30 | 3.15 | 3.15 | 3.45 | 3.47 |
| -10 dB high edge (pulse, GHz) | at most 5.0 | 4.66 | 4.59 | 4.61 | 4.86 | 4.74 |
| -10 dB width (pulse, GHz) | at least 0.5 | 1.35 | 1.44 | 1.44 | 1.26 | 1.27 |
| energy a pulse (pulse, pJ) | at most 80 at tt | 77.7 | | | | |
| sleep current (sleep, uA) | at most 1 at ff_hot | | | | 0.071 | |
| CK to output peak (pulse, ns) | at most 2 | 1.44 | 1.80 | 1.78 | 1.23 | 1.19 |
| rail margin (pulse, ps) | at least 100 | 208 | 275 | 254 | 131 | 174 |
| NANDB width sigma/mean (width, 30 samples) | at most 0.10 at tt | 0.0096 | | | | |
| rail bounce (pulse, % of VDD) | at most 5 | 3.88 | 3.45 | 3.68 | 4.33 | 4.27 |
| thin-oxide switch stress (pulse, V) | at most 1.98 | 1.81 | 1.68 | 1.66 | 1.93 | 1.91 |
| thick-oxide cascode stress (pulse, V) | at most 5.0 | 3.74 | 3.07 | 2.94 | 4.08 | 4.05 |
| supply dip (pulse, %) | at most 10 | 6.19 | 6.49 | 6.10 | 5.77 | 5.53 |
| supply overshoot (pulse, %) | at most 5 | 4.33 | 4.57 | 4.32 | 4.12 | 3.95 |
| DRVG before CKD (pulse, % of VDD) | at most 10 | 0.0000 | 0.0000 | 0.0001 | 0.0000 | 0.0000 |
| power-up states not asleep (pm_powerup) | 0 | 0 | 0 | 0 | 0 | 0 |
| power-up return to sleep (pm_powerup, ns) | at most 20 | 10.1 | 11.8 | 11.2 | 10.0 | 10.0 |
| wrong wakes at 150 ps setup, 250 ps hold (pm_timing) | 0 | 0 | 0 | 0 | 0 | 0 |
| drive pulse, core alone (core_pulse, ps) | 55 to 170 | 101 | 163 | 146 | 61 | 68 |

The stretch row for 1.2 Vpp at tt is met at 1.32 Vpp. The energy and the thin switch's stress at ff_hot are inside their limits by 3% and 2%, and the low band edge at ss_cold by 1.5%. The model and the jitter estimate are not built, so the rows model_agreement and jitter have no figure.

The core alone (signoff/core.toml, same run) is DRC clean in Magic and KLayout, matches its schematic in netgen, and covers 18,940 um² (doc/core_layout.png). The crossings of the ranges (doc/crossings.md, extracted core, outside CI) still send only 0.085 Vpp at ff with 1.62 V, 70 C and cap low.

## Drawn core

layout/core.py draws the core in one cell of 167 by 113 um. Two row pairs carry the logic: the switches and the combiner on top, with its A and B paths side by side in one orientation between dummy fingers, then not-CKD, the NOR and the four-stage taper, whose last stage feeds DRVG straps straight down to the class-C switch. The switch's sources are strapped at both ends of its fingers, the far strap reaching the substrate rail on metal 3, with MID in the middle. The thick-oxide cascode is three rows of 20 um fingers, with substrate ties inside the thick-oxide marker between the rows, and its MID and DRAIN straps alternate on metal 3 across the rows. C1 sits at the lower left, and the left edge carries the VSS and VDD straps. The left part of the lower half is unused, since the taper sets the width. doc/core_layout.png (written by `make doc/core_layout.png`) shows the cell.

Wiring adds 1.4 pF to DRAIN, 1.0 pF of it to MID through the cascode's interleaved finger columns, and 0.3 pF to DRVG. The filter's drain capacitor and the drive chain were sized again for the extracted core (doc/failures.md).

## Tools

The project needs ngspice, the SKY130 PDK under PDK_ROOT, Python 3 with the packages of requirements.txt, and `signoff`, the sign-off command installed on the machine. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

## Commands

| command | what it does |
|---|---|
| `make` | builds the sizing tables and the core's layout, then runs the whole macro at tt (pulse, pattern, sleep, filter, power-up, sampling and width testbenches) and prints their figures |
| `make tables` | the gm/ID, leakage and inverter delay tables of sizing/, from ngspice sweeps at every corner, in build/tables |
| `make crossings` | runs the pulse, sleep and filter testbenches at the crossings of the ranges (outside CI) and writes doc/crossings.md |
| `make layout` | draws the core (build/gds/core.gds), extracts it with `signoff extract` and merges its fingers (build/extracted/core_merged.spice) |
| `make doc/core_layout.png` | renders the core's GDS with KLayout |
| `make check` | runs the measurement tests, builds the sizing tables and the core's layout, runs `signoff run` on every configuration in signoff/, then prints signoff/pending (what `.ci/run` calls) |

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit a block, the core (switches, combiner, driver) in spice/core.sp and the top in spice/mamut_edge.sp |
| layout/ | the core's gdstk script, the finger merge for its extracted netlist and the KLayout plot |
| benches/ | ngspice testbenches, and benches/blocks.toml for the block testbenches, run by hand with `signoff sim benches/blocks.toml BENCH --corner CORNER` |
| measure/ | Python measurement code that the testbenches run after each simulation |
| sizing/ | gm/ID and inverter delay tables from kit sweeps |
| signoff/ | the signoff configurations of the macro and of the drawn core, the locked limits and the pending list |
| doc/ | design review table, failure notes, the crossing table and the picture of the core |
| crossings/ | the crossing corners (crossings/crossings.toml) and the generator of doc/crossings.md |
| tests/ | tests of the measurement code, with cases in tests/cases/ |
