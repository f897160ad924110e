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

The width of DRVG is trimmed by TRIM[2:0], a static code in two's complement. The stop NAND's tail runs to VSS through eight nfets, one always on and seven switched by a thermometer decode of TRIM on the always-on rails, so a code sets how fast the stop edge leaves the NAND and moves only the end of DRVG, while NANDB and the start path keep their width. Code 000 is the nominal width, and at tt codes 001 to 011 widen DRVG in steps of 10 to 13% to +34% and codes 111 to 100 narrow it in steps of about 5% to -22%. TRIM must be set 3 ns before CK and held until the macro is asleep again. Every testbench ties it low through 1 kΩ, and the specification's rows bind at code 000.

## Results

The figures below come from `bash .ci/run` with an empty HOME on a fresh clone of commit 4e3b5e7, which took 23 min 35 s on 8 cores. Every whole-macro testbench simulates the drawn and extracted core (capacitance only), its fingers merged into one device per group with m and mult, which simulates as the fingers drawn apart, with the power manager, the bypass and the filter as schematics. The core's configuration ended SIGNOFF PASS and the macro's SIGNOFF OPEN, with only the items of signoff/pending failing. Three of the macro's four planted faults and the core's layout fault were caught, and the fourth (the footer on PM) can catch nothing while the pattern's rows miss. The pulse testbench's figures are the worse of its POL-low and POL-high ones. doc/datasheet.md gives the ports, the operating conditions, the wake and sleep sequence, the trim's and the polarity's tables, the model and the plots.

| row (testbench) | limit | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| pattern errors, POL from a PRBS7 stream (pattern) | 0 | 32, missed | 0 | 0 | 33, missed | 33, missed |
| swing (pulse, Vpp) | at least 0.8 | 1.019 | 1.246 | 1.057 | 0.849 | 0.969 |
| -10 dB band (pulse, GHz) | inside 3.1 to 5.0 | 3.32 to 4.45 | 3.20 to 4.43 | 3.20 to 4.42 | 3.45 to 4.43 | 3.41 to 4.26 |
| -10 dB width (pulse, GHz) | at least 0.5 | 1.09 | 1.21 | 1.21 | 0.97 | 0.81 |
| energy a pulse, to 300 ns after CK (pulse, pJ) | at most 80 at tt | 76.0 |  |  |  |  |
| sleep current, POL stored high and low (sleep, uA) | at most 1 at ff_hot |  |  |  | 0.184 |  |
| CK to output envelope peak (pulse, ns) | at most 2 | 1.42 | 1.84 | 1.82 | 1.15 | 1.07 |
| rail margin (pulse, ps) | at least 100 | 220 | 296 | 274 | 155 | 181 |
| NANDB width sigma/mean (width, 30 samples) | at most 0.10 at tt | 0.0094 |  |  |  |  |
| model against three 100 kb/s periods (model, %) | at most 12 | 1.29 | 1.31 | 0.49 | 1.29 | 0.82 |
| jitter, model estimate from .noise (jitter, ps rms) | at most 3, stretch | 0.322 | 0.469 | 0.510 | 0.232 | not measured |
| thin switches, any two terminals (pulse, V) | at most 1.98 | 1.822 | 1.682 | 1.661 | 1.955 | 1.977 |
| correlation of the POL-low and POL-high pulses (pulse) | at most -0.9, project | -0.9981 | -0.9990 | -0.9985 | -0.9974 | -0.9983 |
| idle path's DRVG (pulse, % of VDD) | at most 10, project | 0.22 | 0.22 | 0.24 | 0.22 | 0.19 |
| DRVG peak against the internal supply (one_pulse, %) | at least 97, project | 105.0 | 108.6 | 106.5 | 102.2 | 103.7 |
| swing at ff, 1.62 V, 70 C, 30 samples (one_pulse, Vpp) | at least 0.8, project |  |  |  | 0.836 to 0.866 |  |
| trim, narrowing at code 100 (trim, %) | at least 20 at tt, project | 21.6 | 19.1 | 22.5 | 21.2 | 18.9 |
| trim, widening at code 011 (trim, %) | at least 30 at tt, project | 34.1 | 29.7 | 31.4 | 35.6 | 34.1 |
| trim, lowest DRVG peak over the codes (trim, %) | at least 97, project | 99.4 | 105.0 | 101.1 | 96.5, missed | 100.0 |
| trim, lowest swing over the codes (trim, Vpp) | at least 0.8, project | 0.893 | 1.064 | 0.863 | 0.768, missed | 0.889 |
| trim setup to CK (trim_setup, ns) | at most 3, project | 1.0 | 1.5 | 1.5 | 0.5 | 1.0 |

The pattern's rows miss at tt, ff_hot and ff_cold. Each error is a one whose own ring-down still shows more than the testbench's 0.08 Vpp silence level at RFOUT 2 ns after its envelope's peak (0.081 to 0.084 Vpp at tt, up to 0.125 Vpp at ff_hot and 0.159 Vpp at ff_cold). Every one has a single pulse of the right polarity and every zero is silent. The ladder was tuned on a netlist that merged the core's fingers with nf, whose capacitances differ from the drawn fingers', and the drawn core's band is narrower, so the pulse rings longer. The ladder has to be retuned to the drawn core, and until then both rows and the footer-on-PM fault, which fails only the pattern's row at tt, stand in signoff/pending. Two trim rows at ff_hot at code 100 stay open too, after three recorded attempts each (failure notes). The jitter testbench stopped at ff_cold, its search leaving the start NOR's output at 0 V, so the stretch row has no figure there. The swing at tt misses its 1.2 Vpp stretch target (1.019 Vpp), the energy at tt its 76 pJ target (76.003 pJ), and the trim's switch stress at the wide codes at ff_cold its 1.98 V target (1.984 V). The core alone (signoff/core.toml, same run) is DRC clean in Magic and KLayout, matches its schematic in netgen and covers 40,757 um². The crossings of the ranges (`make crossings`, outside CI) in doc/crossings.md are those of the single-stack core and were not rerun, except the one at ss, 1.62 V, 0 C with cap low, whose high band edge is 4.53 GHz in the one-pulse testbench and 4.52 GHz in the pulse testbench on the present netlist (`signoff sim crossings/crossings.toml`, extracted core, without mismatch).

## Ports

| port | direction | function |
|---|---|---|
| CK | input | bit clock, 1 Mb/s nominal, rising edge samples DATA. CK must rise as fast as the characterized 100 ps edges, because a slow CK edge can send a pulse with the previous bit's polarity. |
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
