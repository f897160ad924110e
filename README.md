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

The figures below come from `bash .ci/run` with an empty HOME on a fresh clone of commit 6cecc5c, which took 32 min 22 s on 8 cores, over the 30 minutes that CI aims at. Every whole-macro testbench simulates the drawn and extracted core (capacitance only), with the power manager, the bypass and the filter as schematics. The core's configuration ended SIGNOFF PASS and the macro's SIGNOFF OPEN, with only the rows of signoff/pending failing, and all four planted faults of the macro and the core's layout fault were caught. The pulse testbench's figures are the worse of its POL-low and POL-high ones. doc/datasheet.md gives the ports, the operating conditions, the wake and sleep sequence, the trim's and the polarity's tables, the model and the plots.

| row (testbench) | limit | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| pattern errors, POL from a PRBS7 stream (pattern) | 0 | 0 | 0 | 0 | 0 | 0 |
| swing (pulse, Vpp) | at least 0.8 | 1.022 | 0.946 | 0.815 | 0.875 | 1.020 |
| -10 dB band (pulse, GHz) | inside 3.1 to 5.0 | 3.28 to 4.81 | 3.13 to 4.73 | 3.13 to 4.74 | 3.40 to 4.92 | 3.39 to 4.84 |
| -10 dB width (pulse, GHz) | at least 0.5 | 1.53 | 1.59 | 1.61 | 1.50 | 1.36 |
| energy a pulse, to 300 ns after CK (pulse, pJ) | at most 80 at tt | 74.7 |  |  |  |  |
| sleep current, POL stored high and low (sleep, uA) | at most 1 at ff_hot |  |  |  | 0.177 |  |
| CK to output envelope peak (pulse, ns) | at most 2 | 1.37 | 1.74 | 1.73 | 1.15 | 1.10 |
| rail margin (pulse, ps) | at least 100 | 211 | 285 | 261 | 152 | 175 |
| NANDB width sigma/mean (width, 30 samples) | at most 0.10 at tt | 0.0091 |  |  |  |  |
| model against three 100 kb/s periods (model, %) | at most 12 | 0.66 | 0.82 | 1.45 | 1.95 | 0.40 |
| jitter, model estimate from .noise (jitter, ps rms) | at most 3, stretch | 0.322 | 0.469 | 0.504 | 0.233 | not measured |
| thin switches, any two terminals (pulse, V) | at most 1.98 | 1.812 | 1.683 | 1.662 | 1.945 | 1.963 |
| correlation of the POL-low and POL-high pulses (pulse) | at most -0.9, project | -0.9999 | -0.9994 | -0.9934 | -0.9965 | -0.9955 |
| idle path's DRVG (pulse, % of VDD) | at most 10, project | 0.23 | 0.28 | 0.29 | 0.23 | 0.22 |
| DRVG peak against the internal supply (one_pulse, %) | at least 97, project | 104.7 | 108.5 | 107.0 | 102.0 | 103.4 |
| swing at ff, 1.62 V, 70 C, 30 samples (one_pulse, Vpp) | at least 0.8, project |  |  |  | 0.850 to 0.877 |  |
| trim, narrowing at code 100 (trim, %) | at least 20 at tt, project | 21.0 | 18.8 | 20.9 | 21.1 | 18.9 |
| trim, widening at code 011 (trim, %) | at least 30 at tt, project | 32.2 | 28.8 | 29.3 | 34.2 | 32.1 |
| trim, lowest DRVG peak over the codes (trim, %) | at least 97, project | 99.4 | 104.6 | 102.4 | 96.2 | 99.7 |
| trim, lowest swing over the codes (trim, Vpp) | at least 0.8, project | 0.863 | 0.829 | 0.706 | 0.796 | 0.916 |
| trim setup to CK (trim_setup, ns) | at most 3, project | 1.0 | 2.0 | 1.5 | 1.0 | 1.0 |

Two trim rows stay open in signoff/pending after three recorded attempts each (failure notes): the lowest swing over the codes at ss_hot and ff_hot, and DRVG's height at code 100 at ff_hot. The jitter testbench stopped at ff_cold, its search leaving the start NOR's output at 0 V, so the stretch row has no figure there. The swing at tt misses its 1.2 Vpp stretch target (1.022 Vpp), and the trim's switch stress at the wide codes at ff_cold its 1.98 V target (1.985 V). The core alone (signoff/core.toml, same run) is DRC clean in Magic and KLayout, matches its schematic in netgen and covers 40,757 um². The crossings of the ranges (`make crossings`, outside CI) in doc/crossings.md are those of the single-stack core and were not rerun.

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
| `make check` | runs the tests, builds the sizing tables and the core's layout, runs `signoff run` on every configuration in signoff/ side by side, then prints signoff/pending (what `.ci/run` calls) |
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
