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

The figures below come from one `signoff run signoff/mamut_edge.toml`, through `bash .ci/run` with an empty HOME on a fresh clone of commit df72073 (repeated on 3974718 with the same figures), on the schematic of every block, since no layout is drawn yet. The verdict was SIGNOFF OPEN, with only the model's agreement row open.

| row | limit | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| pattern errors (pattern) | 0 | 0 | 0 | 0 | 0 | 0 |
| swing (pulse, Vpp) | at least 0.8 | 1.18 | 0.912 | 0.927 | 1.08 | 1.25 |
| -10 dB low edge (pulse, GHz) | at least 3.1 | 3.30 | 3.16 | 3.15 | 3.48 | 3.46 |
| -10 dB high edge (pulse, GHz) | at most 5.0 | 4.67 | 4.56 | 4.53 | 4.90 | 4.86 |
| -10 dB width (pulse, GHz) | at least 0.5 | 1.37 | 1.37 | 1.37 | 1.39 | 1.32 |
| energy a pulse (pulse, pJ) | at most 80 at tt | 70.1 | | | | |
| sleep current (sleep, uA) | at most 1 at ff_hot | | | | 0.036 | |
| CK to output peak (pulse, ns) | at most 2 | 1.40 | 1.74 | 1.74 | 1.21 | 1.16 |
| rail margin (pulse, ps) | at least 100 | 218 | 288 | 266 | 144 | 181 |
| NANDB width sigma/mean (width, 30 samples) | at most 0.10 at tt | 0.0065 | | | | |
| rail bounce (pulse, % of VDD) | at most 5 | 3.68 | 3.22 | 3.42 | 3.98 | 3.89 |
| thin-oxide switch stress (pulse, V) | at most 1.98 | 1.77 | 1.62 | 1.65 | 1.81 | 1.89 |
| thick-oxide cascode stress (pulse, V) | at most 5.0 | 3.57 | 3.01 | 2.93 | 3.71 | 4.22 |
| supply dip (pulse, %) | at most 10 | 6.05 | 5.80 | 6.08 | 5.24 | 6.02 |
| supply overshoot (pulse, %) | at most 5 | 3.89 | 3.70 | 3.96 | 3.52 | 3.97 |
| DRVG before CKD (pulse, % of VDD) | at most 10 | 0.0001 | 0.0001 | 0.0001 | 0.0001 | 0.0000 |
| power-up states not asleep (pm_powerup) | 0 | 0 | 0 | 0 | 0 | 0 |
| power-up return to sleep (pm_powerup, ns) | at most 20 | 10.0 | 11.6 | 11.1 | 10.0 | 10.0 |
| wrong wakes at 150 ps setup, 250 ps hold (pm_timing) | 0 | 0 | 0 | 0 | 0 | 0 |

The stretch row for 1.2 Vpp at tt is missed at 1.18 Vpp. The model, the jitter estimate and the drawn core are not built, so the rows model_agreement and jitter have no figure. The crossings of the ranges (doc/crossings.md, schematic, outside CI) show three misses that stand in signoff/pending: no pulse at ff with 1.62 V, 70 C and cap low, and 0.64 Vpp and a 5.04 GHz high edge at ss with 1.62 V, 0 C and cap low.

## Tools

The project needs ngspice, the SKY130 PDK under PDK_ROOT, Python 3 with the packages of requirements.txt, and `signoff`, the sign-off command installed on the machine. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

## Commands

| command | what it does |
|---|---|
| `make` | builds the sizing tables, then runs the whole macro at tt (pulse, pattern, sleep, filter, power-up, sampling and width testbenches) and prints their figures |
| `make tables` | the gm/ID, leakage and inverter delay tables of sizing/, from ngspice sweeps at every corner, in build/tables |
| `make crossings` | runs the pulse, sleep and filter testbenches at the crossings of the ranges (outside CI) and writes doc/crossings.md |
| `make check` | runs the measurement tests, builds the sizing tables and runs `signoff run` on every configuration in signoff/, then prints signoff/pending (what `.ci/run` calls) |

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit a block, the core (switches, combiner, driver) in spice/core.sp and the top in spice/mamut_edge.sp |
| benches/ | ngspice testbenches, and benches/blocks.toml for the block testbenches, run by hand with `signoff sim benches/blocks.toml BENCH --corner CORNER` |
| measure/ | Python measurement code that the testbenches run after each simulation |
| sizing/ | gm/ID and inverter delay tables from kit sweeps |
| signoff/ | the signoff configuration, the locked limits and the pending list |
| doc/ | design review table, failure notes and the crossing table |
| crossings/ | the crossing corners (crossings/crossings.toml) and the generator of doc/crossings.md |
| tests/ | tests of the measurement code, with cases in tests/cases/ |
