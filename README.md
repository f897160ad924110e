# mamut-edge

mamut-edge is a power-gated impulse-UWB transmitter macro on SKY130 (1.8 V, supply 1.62 to 1.98 V, 0 to 70 C) for the uplink of a remotely powered RFID tag. A rising CK samples DATA and POL. A one wakes the pulse path, which sends one pulse in the 3.1 to 5 GHz band into the 50 Ω antenna port and puts itself back to sleep, the pulse inverted when POL is high. A zero leaves the macro asleep.

The design uses multi-threshold power management. Only the timing-critical edge combiner uses low-threshold devices (nfet_01v8_lvt), and it runs from virtual rails that exist only while a pulse is made. The always-on power manager, switches and driver use nfet_01v8 and pfet_01v8.

```
  CK, DATA, POL --> pm (wake latch, POL flip-flop, RC wait, DONE tap, PM/PMB drivers) --PM, PMB--+
                 | CKD, SELA, SELB                                                             |
                 |     core +------------------------------------------------------------------v--+
                 +--------->| switches (header, footer) --VVDD, VGND--> combiner (LVT, MIM) + trim  |
                            |                                      NANDB, DELAY2 |                 |
                            | drive path A (SELA) and drive path B (SELB), each:                   |
                            |   start NOR(NANDB, NAND(CKD, SEL)) and two stages,                    |
                            |   stop NAND(DELAY2, enable) and two stages, drive NAND of both,       |
                            |   output stage, thin switch + thick cascode                           |
                            +---------------------------------+-------------------------------------+
                                                              | DRAIN, DRAINB
  VDD -- bypass (MOS bank, damped branch)    filter (centre-tapped transformer, Bessel-Thomson ladder, Q 12) --> RFOUT (50 Ω)
```

POL is sampled with DATA by a static flip-flop in the power manager, whose complementary outputs SELA and SELB enable one of two identical drive paths. Each path drives its own class-C stack on one end of a centre-tapped transformer, with the centre tap at VDD and the secondary feeding the ladder, so path A (POL low) pulls the secondary down and path B (POL high) pushes it up. A disabled path's clock gate holds its start NOR and its stop gate still, so only one stack fires and the energy does not double. In each path the drive pulse is started and ended by two separate always-on paths. The start path carries NANDB's falling edge through a NOR gated by not-CKD and two stages. The stop path carries the rise of DELAY2, the combiner's B path one stage before its falling edge, through a NAND gated by CKD and two stages. A NAND of the two makes T3, so only T3 and DRVG carry the pulse's width, and DRVG reaches the internal supply at every corner while its width follows the combiner's B path.

The width of DRVG is trimmed by TRIM[2:0], a static code in two's complement. The stop NAND's tail runs to VSS through eight nfets, one always on and seven switched by a thermometer decode of TRIM on the always-on rails, so a code sets how fast the stop edge leaves the NAND and moves only the end of DRVG, while NANDB and the start path keep their width. Code 000 is the nominal width, and at tt codes 001 to 011 widen DRVG in steps of about 10% to +31% and codes 111 to 100 narrow it in steps of about 5% to -22%. TRIM must be set 3 ns before CK and held until the macro is asleep again. Every testbench ties it low through 1 kΩ, and the specification's rows bind at code 000.

## Results

The figures below come from `bash .ci/run` with an empty HOME on a fresh clone of commit 269ef08, which took 20 min 39 s on 8 cores. Every whole-macro testbench simulates the drawn and extracted core (capacitance only), with the power manager, the bypass and the filter as schematics. The core's configuration ended SIGNOFF PASS and the macro's SIGNOFF OPEN, with only the rows of signoff/pending failing. doc/datasheet.md gives the ports, the operating conditions, the wake and sleep sequence, the trim's tables, the model and the plots.

| row (testbench) | limit | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| pattern errors (pattern) | 0 | 0 | 0 | 0 | 0 | 0 |
| swing (pulse, Vpp) | at least 0.8 | 1.22 | 0.965 | 0.87 | 1.21 | 1.39 |
| -10 dB band (pulse, GHz) | inside 3.1 to 5.0 | 3.30 to 4.76 | 3.14 to 4.68 | 3.14 to 4.68 | 3.46 to 4.85 | 3.45 to 4.80 |
| -10 dB width (pulse, GHz) | at least 0.5 | 1.45 | 1.53 | 1.54 | 1.38 | 1.34 |
| energy a pulse, to 300 ns after CK (pulse, pJ) | at most 80 at tt | 77.0 |  |  |  |  |
| sleep current (sleep, uA) | at most 1 at ff_hot |  |  |  | 0.094 |  |
| CK to output envelope peak (pulse, ns) | at most 2 | 1.40 | 1.72 | 1.71 | 1.21 | 1.18 |
| rail margin (pulse, ps) | at least 100 | 207 | 279 | 255 | 150 | 172 |
| NANDB width sigma/mean (width, 30 samples) | at most 0.10 at tt | 0.0069 |  |  |  |  |
| model against three 100 kb/s periods (model, %) | at most 12 | 0.87 | 1.14 | 1.16 | 0.75 | 0.40 |
| jitter, model estimate from .noise (jitter, ps rms) | at most 3, stretch | not measured: the bias search failed at ff_cold, so the row has no figure in this run |  |  |  |  |
| thin switch, any two terminals (pulse, V) | at most 1.98 | 1.824 | 1.684 | 1.667 | 1.959 | 1.975 |
| DRVG peak against the internal supply (one_pulse, %) | at least 97, project | 105.1 | 107.9 | 106.9 | 102.2 | 103.7 |
| trim, non-monotonic steps (trim) | 0, project | 0 | 0 | 0 | 0 | 0 |
| trim, narrowing at code 100 (trim, %) | at least 20 at tt, project | 21.6 | 20.6 | 21.2 | 23.2 | 20.5 |
| trim, widening at code 011 (trim, %) | at least 30 at tt, project | 31.6 | 28.4 | 27.7 | 37.6 | 34.2 |
| trim, lowest DRVG peak over the codes (trim, %) | at least 97, project | 100.9 | 103.4 | 103.6 | 96.1 | 100.4 |
| trim, lowest swing over the codes (trim, Vpp) | at least 0.8, project | 1.011 | 0.826 | 0.758 | 0.966 | 1.235 |
| trim, narrowest DRVG (trim, ps) | at least 55, project | 89.7 | 131.9 | 131.5 | 64.6 | 66.4 |
| trim setup to CK (trim_setup, ns) | at most 3, project | 1.0 | 2.0 | 1.5 | 1.0 | 1.0 |

The trim's rows hold at every corner except two, which stay open in signoff/pending after three recorded attempts each (failure notes): at ss_hot the swing drops under 0.8 Vpp at codes 100 and 011, because the ladder passes 0.8 Vpp there only between about 0.84 and 1.21 times the nominal width, and at ff_hot DRVG reaches only 96.1% of the internal supply at code 100, since the sharper stop stage that lifts it puts more than 1.98 V on the switch's gate at ff_cold. The jitter testbench's bias search found the buffer's output crossing its level three times at ff_cold and stopped, so the jitter stretch row has no figure in this run (0.32 ps at tt in a `signoff sim` run of 3d0bfb0). The energy misses its 76 pJ design target, and the trim's switch stress at the wide codes at ff_cold its 1.98 V design target (both stretch rows). The core alone (signoff/core.toml, same run) is DRC clean in Magic and KLayout, matches its schematic in netgen and covers 19,751 um². The crossings of the ranges (`make crossings`, outside CI) are in doc/crossings.md.

## Ports

| port | direction | function |
|---|---|---|
| CK | input | bit clock, 1 Mb/s nominal, rising edge samples DATA |
| DATA | input | bit to send, changed on CK's falling edge |
| POL | input | polarity, sampled with DATA: low for the first release's pulse, high for the inverted pulse |
| TRIM0, TRIM1, TRIM2 | input | pulse-width trim, two's complement with TRIM2 the sign, static; tie low for the nominal width |
| RFOUT | output | 50 Ω antenna port, AC-coupled |
| VDD | supply | 1.62 to 1.98 V, through at most 1 nH and 0.2 Ω of supply connection |
| VSS | ground | substrate and every ground |

## Drawn core

layout/core.py draws the core in one cell of 393 by 104 um. Drive path A is drawn to the right of the centre line and path B as its mirror image to the left, each a row pair of logic (the clock gate, the start NOR and stages, the stop NAND and stages, the drive NAND and the output stage) over its class-C switch and its thick-oxide cascode, whose drain bus lies along the bottom edge, so that DRAIN and DRAINB carry the same wiring. The switches and the combiner sit between the two paths on their substrate tie, with the trim's legs under them on the centre line, and NANDB, DELAY2, CKD and TAIL each run on one metal 4 line across the centre to both paths. The drive NAND's series pair is drawn on one diffusion (source, middle, drain, middle), so that every finger of the lower device shares its middle node with a finger of the upper one. The switch's sources are strapped at both ends of its fingers, with MID in the middle. PM, PMB, CKD, SELA and SELB reach the top edge on metal 4 and TRIM0 to TRIM2 the bottom edge. doc/core_layout.png (written by `make doc/core_layout.png`) shows the cell.

Wiring adds 1.4 pF to DRAIN, 1.0 pF of it to MID through the cascode's interleaved finger columns, and 0.30 pF to DRVG. The filter's drain capacitor and the drive chain were sized on the extracted core (doc/failures.md).

## Tools

The project needs ngspice, the SKY130 PDK under PDK_ROOT, Python 3, and `signoff`, the sign-off command installed on the machine, which judges every row of the specification. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending. `make` and `make check` each install the Python packages of requirements.txt (numpy, pytest, gdstk, matplotlib, pillow) on their first run.

## Commands

| command | what it does |
|---|---|
| `make` | builds the sizing tables and the core's layout, then runs the whole macro's testbenches at tt side by side, one a worker (pulse, one-pulse, pattern, sleep, filter, power-up, sampling, width, model and jitter), keeps each one's output in build/typical/BENCH.txt and prints one table of their rows as signoff judged them; a testbench that fails to run makes it fail. Rows that CI judges at ff with 1.62 V appear at tt with 1.62 V there, since `signoff sim` runs every row at the corner it is given |
| `make check` | runs the tests, builds the sizing tables and the core's layout, runs `signoff run` on every configuration in signoff/, then prints signoff/pending (what `.ci/run` calls) |
| `make plots` | runs the pulse testbench at tt and the model testbench at tt, ss_hot and ff_hot, then writes the datasheet's plots in doc/ with model/plots.py |
| `make tables` | the gm/ID, leakage and inverter delay tables of sizing/, from ngspice sweeps at every corner, in build/tables |
| `make crossings` | runs the pulse, sleep, filter and one-pulse testbenches once each at the crossings of the ranges, the trim testbench at ff and ss with 1.62 V and 70 C and the sleep testbench at every trim code at ff_hot, without mismatch (outside CI), and writes doc/crossings.md |
| `make layout` | draws the core (build/gds/core.gds), extracts it with `signoff extract` and merges its fingers (build/extracted/core_merged.spice) |
| `make doc/core_layout.png` | renders the core's GDS with KLayout |

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit a block, the core (switches, combiner, driver, trim) in spice/core.sp and the top in spice/mamut_edge.sp |
| layout/ | the core's gdstk script, the finger merge for its extracted netlist and the KLayout plot |
| benches/ | ngspice testbenches, and benches/blocks.toml for the block testbenches, run by hand with `signoff sim benches/blocks.toml BENCH --corner CORNER` |
| measure/ | Python measurement code that the testbenches run after each simulation |
| model/ | the power, link, pulse and jitter model, the model and jitter testbenches and the plot script |
| sizing/ | gm/ID and inverter delay tables from kit sweeps |
| signoff/ | the signoff configurations of the macro and of the drawn core, the locked limits and the pending list |
| doc/ | datasheet, design review table, failure notes, the crossing table, the picture of the core and the datasheet's plots |
| crossings/ | the crossing corners (crossings/crossings.toml) and the generator of doc/crossings.md |
| tests/ | tests of the measurement code, with cases in tests/cases/ |
