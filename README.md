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

No figure of the whole macro has been signed off yet. Every row of the specification stands in signoff/pending with its reason, and the table below will carry each figure with the run that made it. All figures so far would come from the schematic, since no layout is drawn.

| row | limit | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|---|
| pattern errors | 0 | not yet run | not yet run | not yet run | pattern |

## Tools

The project needs ngspice, the SKY130 PDK under PDK_ROOT, Python 3 with the packages of requirements.txt, and `signoff`, the sign-off command installed on the machine. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

## Commands

| command | what it does |
|---|---|
| `make` | builds the sizing tables, then runs the whole macro at tt (pulse, pattern, sleep, width testbenches) |
| `make check` | runs the measurement tests and `signoff run` on every configuration in signoff/, then prints signoff/pending (what `.ci/run` calls) |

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
