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

## Results

The figures below come from `bash .ci/run` with an empty HOME on a fresh clone of commit 1ab459b, which took 10 min 18 s on 8 cores. Every whole-macro testbench simulates the drawn and extracted core (capacitance only), with the power manager, the bypass and the filter as schematics. Both configurations ended SIGNOFF PASS. doc/datasheet.md gives the ports, the operating conditions, the wake and sleep sequence, the model and the plots.

| row (testbench) | limit | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| pattern errors (pattern) | 0 | 0 | 0 | 0 | 0 | 0 |
| swing (pulse, Vpp) | at least 0.8 | 1.29 | 1.04 | 0.941 | 1.23 | 1.46 |
| -10 dB band (pulse, GHz) | inside 3.1 to 5.0 | 3.30 to 4.74 | 3.13 to 4.67 | 3.14 to 4.68 | 3.46 to 4.85 | 3.44 to 4.77 |
| -10 dB width (pulse, GHz) | at least 0.5 | 1.44 | 1.53 | 1.54 | 1.37 | 1.32 |
| energy a pulse (pulse, pJ) | at most 80 at tt | 75.5 | | | | |
| sleep current (sleep, uA) | at most 1 at ff_hot | | | | 0.071 | |
| CK to output peak (pulse, ns) | at most 2 | 1.42 | 1.77 | 1.76 | 1.22 | 1.18 |
| rail margin (pulse, ps) | at least 100 | 205 | 272 | 253 | 119 | 169 |
| NANDB width sigma/mean (width, 30 samples) | at most 0.10 at tt | 0.0069 | | | | |
| model against three 100 kb/s periods (model, %) | at most 12 | 0.31 | 1.08 | 0.86 | 2.39 | 0.22 |
| jitter, model estimate from .noise (jitter, ps rms) | at most 3, stretch | 0.313 | 0.446 | 0.478 | 0.224 | 0.212 |
| swing at tt (pulse, Vpp) | at least 1.2, stretch | 1.29 | | | | |

The project's own rows (rail bounce, device stress, supply dip and overshoot, power-up, sampling) and the drive pulse's widths are in doc/datasheet.md. The core alone (signoff/core.toml, same run) is DRC clean in Magic and KLayout, matches its schematic in netgen, covers 18,940 um² and holds its DRVG pulse within 55 to 170 ps at every corner (109 to 163 ps). The crossings of the ranges (`make crossings`, outside CI) meet every row that binds there, and signoff/pending is empty.

## Ports

| port | direction | function |
|---|---|---|
| CK | input | bit clock, 1 Mb/s nominal, rising edge samples DATA |
| DATA | input | bit to send, changed on CK's falling edge |
| RFOUT | output | 50 Ω antenna port, AC-coupled |
| VDD | supply | 1.62 to 1.98 V, through at most 1 nH and 0.2 Ω of supply connection |
| VSS | ground | substrate and every ground |

## Drawn core

layout/core.py draws the core in one cell of 167 by 113 um. Two row pairs carry the logic: the switches and the combiner on top, with its A and B paths side by side in one orientation between dummy fingers, then not-CKD, the NOR and the four-stage taper, whose last stage feeds DRVG straps straight down to the class-C switch. The switch's sources are strapped at both ends of its fingers, the far strap reaching the substrate rail on metal 3, with MID in the middle. The thick-oxide cascode is three rows of 20 um fingers, with substrate ties inside the thick-oxide marker between the rows, and its MID and DRAIN straps alternate on metal 3 across the rows. C1 sits at the lower left, and the left edge carries the VSS and VDD straps. The left part of the lower half is unused, since the taper sets the width. doc/core_layout.png (written by `make doc/core_layout.png`) shows the cell.

Wiring adds 1.4 pF to DRAIN, 1.0 pF of it to MID through the cascode's interleaved finger columns, and 0.3 pF to DRVG. The filter's drain capacitor and the drive chain were sized again for the extracted core (doc/failures.md).

## Tools

The project needs ngspice, the SKY130 PDK under PDK_ROOT, Python 3, and `signoff`, the sign-off command installed on the machine, which judges every row of the specification. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending. `make` and `make check` each install the Python packages of requirements.txt (numpy, pytest, gdstk, matplotlib, pillow) on their first run.

## Commands

| command | what it does |
|---|---|
| `make` | builds the sizing tables and the core's layout, then runs the whole macro's testbenches at tt side by side, one a worker (pulse, one-pulse, pattern, sleep, filter, power-up, sampling, width, model and jitter), keeps each one's output in build/typical/BENCH.txt and prints one table of their rows as signoff judged them; a testbench that fails to run makes it fail |
| `make check` | runs the tests, builds the sizing tables and the core's layout, runs `signoff run` on every configuration in signoff/, then prints signoff/pending (what `.ci/run` calls) |
| `make plots` | runs the pulse testbench at tt and the model testbench at tt, ss_hot and ff_hot, then writes the datasheet's plots in doc/ with model/plots.py |
| `make tables` | the gm/ID, leakage and inverter delay tables of sizing/, from ngspice sweeps at every corner, in build/tables |
| `make crossings` | runs the pulse, sleep and filter testbenches at the crossings of the ranges (outside CI) and writes doc/crossings.md |
| `make layout` | draws the core (build/gds/core.gds), extracts it with `signoff extract` and merges its fingers (build/extracted/core_merged.spice) |
| `make doc/core_layout.png` | renders the core's GDS with KLayout |

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit a block, the core (switches, combiner, driver) in spice/core.sp and the top in spice/mamut_edge.sp |
| layout/ | the core's gdstk script, the finger merge for its extracted netlist and the KLayout plot |
| benches/ | ngspice testbenches, and benches/blocks.toml for the block testbenches, run by hand with `signoff sim benches/blocks.toml BENCH --corner CORNER` |
| measure/ | Python measurement code that the testbenches run after each simulation |
| model/ | the power, link, pulse and jitter model, the model and jitter testbenches and the plot script |
| sizing/ | gm/ID and inverter delay tables from kit sweeps |
| signoff/ | the signoff configurations of the macro and of the drawn core, the locked limits and the pending list |
| doc/ | datasheet, design review table, failure notes, the crossing table, the picture of the core and the datasheet's plots |
| crossings/ | the crossing corners (crossings/crossings.toml) and the generator of doc/crossings.md |
| tests/ | tests of the measurement code, with cases in tests/cases/ |
