# mamut-edge

mamut-edge is a power-gated impulse-UWB transmitter macro on SKY130 (1.8 V, supply 1.62 to 1.98 V, 0 to 70 C) for the uplink of a remotely powered RFID tag. A rising CK samples DATA. A one wakes the pulse path, which sends one pulse in the 3.1 to 5 GHz band into the 50 Ω antenna port and puts itself back to sleep. A zero leaves the macro asleep.

The design uses multi-threshold power management. Only the timing-critical edge combiner uses low-threshold devices (nfet_01v8_lvt), and it runs from virtual rails that exist only while a pulse is made. The always-on power manager, switches and driver use nfet_01v8 and pfet_01v8.

```
  CK, DATA --> pm (flip-flop, delay cell, PM/PMB drivers) --PM, PMB--> switches --VVDD, VGND--+
                 | CKD                                                                     |
                 +--------------------------------------------> combiner (LVT, MIM loads) <-+
                 |                                                   | NANDB
                 +------------------------------------------------> driver (NOR gate, taper, cascoded class-C device, C1)
                                                                     | DRAIN, FOUT
                                                                   filter (L1, Bessel-Thomson ladder, Q 12) --> RFOUT (50 Ω)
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

The figures below come from one `signoff run signoff/mamut_edge.toml` (through `bash .ci/run` on a fresh clone of commit 17a6b95), on the schematic of every block, since no layout is drawn yet. The verdict was SIGNOFF OPEN: the rows marked missed stand in signoff/pending.

| row | limit | tt | ss_cold | ff_hot | state |
|---|---|---|---|---|---|
| pattern errors (pattern) | 0 | 0 | 0 | 0 | met |
| swing (pulse, Vpp) | at least 0.8 | 0.651 | 0.540 | 0.708 | missed |
| -10 dB low edge (pulse, GHz) | at least 3.1 | 3.05 | 3.24 | 3.60 | missed at tt |
| -10 dB high edge (pulse, GHz) | at most 5.0 | 4.57 | 3.79 | 4.79 | met |
| -10 dB width (pulse, GHz) | at least 0.5 | 1.49 | 0.557 | 1.08 | met |
| energy a pulse (pulse, pJ) | at most 80 at tt | 231 | | | missed |
| sleep current (sleep, uA) | at most 1 at ff_hot | | | 7.50 | missed |
| CK to output peak (pulse, ns) | at most 2 | 2.04 | 3.77 | 1.52 | missed |
| rail margin (pulse, ps) | at least 100 | 436 | 739 | 287 | met |
| NANDB width sigma/mean (width, 30 samples) | at most 0.10 at tt | 0.017 | | | met |
| rail bounce (pulse, % of VDD) | at most 5 | 1.16 | 1.01 | 1.24 | met |
| device stress (pulse, V) | at most 1.98 | 2.00 | 1.72 | 2.18 | missed |
| DRVG before CKD (pulse, % of VDD) | at most 10 | 0.0006 | 0.0007 | 0.003 | met |

The model, the jitter estimate and the drawn core are not built, so the rows model_agreement and jitter have no figure.

## Tools

The project needs ngspice, the SKY130 PDK under PDK_ROOT, Python 3 with the packages of requirements.txt, and `signoff`, the sign-off command installed on the machine. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

## Commands

| command | what it does |
|---|---|
| `make` | builds the sizing tables, then runs the whole macro at tt (pulse, pattern, sleep, filter and width testbenches) and prints their figures |
| `make tables` | the gm/ID, leakage and inverter delay tables of sizing/, from ngspice sweeps at every corner, in build/tables |
| `make check` | runs the measurement tests, builds the sizing tables and runs `signoff run` on every configuration in signoff/, then prints signoff/pending (what `.ci/run` calls) |

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit a block and the top, spice/mamut_edge.sp |
| benches/ | ngspice testbenches |
| measure/ | Python measurement code that the testbenches run after each simulation |
| sizing/ | gm/ID and inverter delay tables from kit sweeps |
| signoff/ | the signoff configuration, the locked limits and the pending list |
| doc/ | design review table and failure notes |
| tests/ | tests of the measurement code, with cases in tests/cases/ |
