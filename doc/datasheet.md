# mamut-edge datasheet

mamut-edge is a power-gated impulse-UWB transmitter macro for the uplink of a remotely powered RFID tag, on SKY130 at 1.8 V (1.62 to 1.98 V, 0 to 70 C). Each rising edge of CK samples DATA. A one wakes the pulse path, which sends one pulse in the 3.1 to 5 GHz band into the 50 Ω antenna port and then puts itself back to sleep without waiting for CK to fall. A zero leaves the macro asleep, and only the flip-flop's clock input switches.

The pulse path uses multi-threshold power management. Only the edge combiner, which sets the width of the drive pulse, uses low-threshold devices (nfet_01v8_lvt), and it runs from virtual rails (VVDD, VGND) that a header and a footer connect only while a pulse is made. The power manager, the switches and the driver are always powered and use nfet_01v8 and pfet_01v8, with every pfet that is off asleep drawn longer than the minimum. The driver is a thin-oxide class-C switch under a thick-oxide cascode, whose drain current kicks a third-order Bessel-Thomson band-pass ladder.

## Block diagram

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

The core (switches, combiner and driver with C1) is drawn and extracted. The power manager, the supply bypass and the filter are schematics, and the filter's three inductors are lumped models with a Q of 12 at 4 GHz.

## Ports

| port | direction | function |
|---|---|---|
| CK | input | bit clock, rising edge samples DATA |
| DATA | input | bit to send, changed on CK's falling edge |
| RFOUT | output | 50 Ω antenna port, AC-coupled |
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | substrate and every ground |

The inner nets WAKE, PM, PMB, CKD, DONE, VVDD, VGND, NANDB, DRVG and DRAIN keep these names in every netlist.

## Operating conditions

| parameter | condition |
|---|---|
| supply | 1.62 to 1.98 V, through at most 1 nH and 0.2 Ω |
| temperature | 0 to 70 C |
| CK and DATA | from 50 Ω with 100 ps edges |
| CK rate | 1 Mb/s nominal, 100 kb/s in the model's check |
| CK high time | at least 2 ns (sampling testbench) |
| DATA setup and hold | 150 ps before and 250 ps after CK rises (sampling testbench) |
| load | 50 Ω at RFOUT |

## Wake and sleep sequence

![Wake and sleep timing](timing.png)

1. CK rises with DATA high. The wake latch sets WAKE, PM falls and PMB rises, and the header and footer bring VVDD and VGND to the rails.
2. A res_high_po resistor discharging a MIM capacitor raises CKD a fixed wait after WAKE, so the rails have settled before the edge enters the combiner.
3. The combiner's short A path and its MIM-loaded B path meet in a NAND, whose low pulse NANDB is shaped by the always-on NOR of NANDB and not-CKD and a four-stage taper into the drive pulse DRVG.
4. The class-C switch conducts for the width of DRVG, and the ladder rings the pulse out into RFOUT.
5. DONE, a slow-rising tap of CKD, clears WAKE. CKD falls, then PM rises and PMB falls, and the combiner sleeps.

Crossings of VDD/2 after CK at tt, from the pulse testbench with the extracted core (`make plots` with the netlists of commit 1ab459b, the first one of the bits 0 1 1 0):

| event | WAKE up | PM down | CKD up | NANDB down | NANDB up | DRVG up | DRVG down | DONE up | WAKE down | CKD down | DONE down | PM up |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ns | 0.104 | 0.141 | 0.420 | 0.565 | 0.690 | 0.839 | 0.953 | 1.526 | 2.049 | 2.332 | 2.491 | 2.555 |

Every state of the flip-flops at power-up reaches sleep within 20 ns without a clock edge and sends at most one pulse (power-up testbench, below).

## Results

Every figure in this table comes from `signoff run signoff/mamut_edge.toml` in the CI run on commit 1ab459b (`bash .ci/run` with an empty HOME on a fresh clone), at the five corners below. Every whole-macro testbench simulates the drawn core extracted (capacitance only), with the power manager, the bypass and the filter as schematics, so every figure here is from the extracted layout except the model's agreement and the jitter, which are model figures computed from runs of the same netlists.

| corner | process | VDD | temperature | res, cap |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | nominal |
| ss_cold | ss | 1.62 V | 0 C | high |
| ss_hot | ss | 1.62 V | 70 C | high |
| ff_hot | ff | 1.98 V | 70 C | low |
| ff_cold | ff | 1.98 V | 0 C | low |

| row (testbench) | limit | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| pattern errors, 64 bits at 1 Mb/s (pattern) | 0 | 0 | 0 | 0 | 0 | 0 |
| swing on 50 Ω (pulse, Vpp) | at least 0.8 | 1.29 | 1.04 | 0.941 | 1.23 | 1.46 |
| -10 dB low edge (pulse, GHz) | at least 3.1 | 3.30 | 3.13 | 3.14 | 3.46 | 3.44 |
| -10 dB high edge (pulse, GHz) | at most 5.0 | 4.74 | 4.67 | 4.68 | 4.85 | 4.77 |
| -10 dB width (pulse, GHz) | at least 0.5 | 1.44 | 1.53 | 1.54 | 1.37 | 1.32 |
| energy a pulse (pulse, pJ) | at most 80 at tt | 75.5 | | | | |
| sleep current (sleep, µA) | at most 1 at ff_hot | | | | 0.071 | |
| CK to output peak (pulse, ns) | at most 2 | 1.42 | 1.77 | 1.76 | 1.22 | 1.18 |
| rail margin (pulse, ps) | at least 100 | 205 | 272 | 253 | 119 | 169 |
| NANDB width σ/mean, 30 mismatch samples (width) | at most 0.10 at tt | 0.0069 | | | | |
| jitter, model estimate from .noise (jitter, ps rms) | at most 3, stretch | 0.313 | 0.446 | 0.478 | 0.224 | 0.212 |
| swing at tt (pulse, Vpp) | at least 1.2, stretch | 1.29 | | | | |
| model against three 100 kb/s periods (model, %) | at most 12 | 0.31 | 1.08 | 0.86 | 2.39 | 0.22 |
| rail bounce (pulse, % of VDD) | at most 5 | 4.27 | 3.80 | 4.07 | 4.49 | 4.37 |
| thin-oxide switch stress (pulse, V) | at most 1.98 | 1.82 | 1.69 | 1.67 | 1.92 | 1.96 |
| thick-oxide cascode stress (pulse, V) | at most 5.0 | 3.75 | 3.14 | 2.98 | 3.98 | 4.33 |
| DRVG before CKD rises (pulse, % of VDD) | at most 10 | 0.0000 | 0.0000 | 0.0001 | 0.0000 | 0.0000 |
| supply dip (pulse, %) | at most 10 | 6.00 | 6.38 | 5.99 | 5.48 | 6.16 |
| supply overshoot (pulse, %) | at most 5 | 4.20 | 4.47 | 4.24 | 3.93 | 4.39 |
| power-up states not asleep (pm_powerup) | 0 | 0 | 0 | 0 | 0 | 0 |
| power-up return to sleep (pm_powerup, ns) | at most 20 | 10.1 | 11.8 | 11.2 | 10.0 | 10.0 |
| wrong wakes at 150 ps setup, 250 ps hold (pm_timing) | 0 | 0 | 0 | 0 | 0 | 0 |

The rows from rail bounce down are the project's own. The drive pulse itself, from the same pulse runs:

| figure (pulse) | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| NANDB width (ps) | 124 | 185 | 175 | 92 | 95 |
| DRVG width at half height (ps) | 114 | 167 | 164 | 84 | 86 |
| drain peak (V) | 3.75 | 3.14 | 2.98 | 3.98 | 4.33 |

The drain rings up to 4.33 V at ff_cold. The thick-oxide cascode (nfet_g5v0d10v5, rated 5 V) takes it, and the thin-oxide switch below sees at most 1.96 V, 20 mV under its rating. The core alone, driving the filter from one CKD edge in signoff/core.toml, gives DRVG widths of 109, 163, 150, 80 and 82 ps at the five corners (core testbench, extracted core, same run), against the project's row of 55 to 170 ps. At tt the DRVG pulse is 114 ps in the pulse testbench, over the design's 85 to 105 ps target, because the combiner was resized to hold the pulse at the low-supply fast crossing (below).

## Power

Mean power follows

P = Eap · rate + E_ck · f_ck + P_sleep

where rate is the rate of ones, f_ck the clock rate, Eap the energy of a one less that of a zero, E_ck the energy of a zero's clock period and P_sleep the power asleep. The model (model/mamut_edge.py) takes its parameters from two runs at the corner being judged, made by the model testbench (`python3 -m model.bench`, through signoff):
- the power manager with the core as its load, a zero and then a one at 1 Mb/s from the DC sleep point, with the power manager's own supply current metered, gives E_ck, its share of Eap, its sleep current and the sequence's times;
- the extracted core driving the ladder, woken by the power manager on the same supply connection with the power manager's current metered out, gives the rest of Eap from 1 ns before the CK edge to 200 ns after it, the core's sleep current and the current into the ladder through C1.

The testbench then runs the whole macro for three 100 kb/s periods with the bits 1 0 1 and compares its mean supply power with the model's.

| model figure (model testbench, same run) | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| Eap (pJ) | 77.6 | 66.8 | 64.4 | 85.0 | 96.7 |
| of which the power manager (pJ) | 2.04 | 1.61 | 1.67 | 2.54 | 2.45 |
| E_ck (fJ) | 78.6 | 63.2 | 65.6 | 98.8 | 93.5 |
| P_sleep (nW) | 1.11 | 0.149 | 5.84 | 93.0 | 2.41 |
| model at 100 kb/s, bits 1 0 1 (µW) | 5.18 | 4.46 | 4.30 | 5.77 | 6.46 |
| whole macro at 100 kb/s, bits 1 0 1 (µW) | 5.20 | 4.51 | 4.27 | 5.91 | 6.44 |
| error (%) | 0.31 | 1.08 | 0.86 | 2.39 | 0.22 |

The model's energy of a one matches the whole macro's first pulse within 200 ns of CK (77.7 against 77.8 pJ at tt). Two effects set the rest of the error. The supply current keeps settling for microseconds after a pulse, which adds about 0.7 pJ a pulse outside the core run's window. A pulse that follows 20 µs of sleep also starts with the virtual rails not fully discharged, which costs 1.2 pJ less at tt, 2.9 pJ less at ss_hot and 2.7 pJ more at ff_hot than the first pulse from the DC sleep point. The model's P_sleep is taken at the DC sleep point, 47 nA at ff_hot, while the sleep testbench, which takes the worst of four states held 5 µs after a one or a zero with CK high or low, gives 0.071 µA there.

![Mean power against rate](power_rate.png)

With every bit a one, the model gives 79 nW at 1 kb/s and 0.78 mW at 10 Mb/s at tt. At ff_hot the sleep power exceeds the pulses' below 1.1 kb/s.

![Rate against range](rate_range.png)

With 0 dBi antennas, a 915 MHz downlink at 4 W EIRP and 15% harvester efficiency, the harvested power pays for 52 kb/s of ones at 10 m in free space (model, tt). The efficiency is a parameter of `python3 -m model.plots`.

## Pulse

![Pulse and spectrum](pulse_spectrum.png)

The pulse above is RFOUT from the pulse testbench at tt with the extracted core, 1.29 Vpp with its -10 dB band from 3.30 to 4.74 GHz over 10 ns from the CK edge. The model's pulse, the current into the ladder through C1 passed through the ladder's transimpedance from an AC run, gives at the five corners:

| model pulse (model testbench, same run) | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| swing (Vpp) | 1.28 | 1.03 | 0.937 | 1.22 | 1.46 |
| -10 dB band (GHz) | 3.30 to 4.75 | 3.14 to 4.68 | 3.14 to 4.68 | 3.47 to 4.86 | 3.44 to 4.77 |
| CK to output peak (ns) | 1.42 | 1.76 | 1.76 | 1.22 | 1.18 |

## Jitter

The jitter of the pulse against CK is a model estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in a transient. The jitter testbench (`python3 -m model.jitter`, through signoff) holds each of the 14 stages from CK to DRVG at its switching point with a DC source on its input, integrates the stage's output noise from 1 MHz (the bit rate) to 100 GHz, and divides it by the slope of the same edge in a transient of one wake. The wait's ramp is biased by a DC current instead, so that the noise of its res_high_po resistor stays in. The stages add in power. The noise runs use ngspice's default sparse solver, because KLU refuses .noise.

| jitter, model estimate from .noise (jitter testbench, same run, ps rms) | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| total | 0.313 | 0.446 | 0.478 | 0.224 | 0.212 |
| largest stage, the wait's sense inverter | 0.164 | 0.285 | 0.283 | 0.113 | 0.101 |

The power manager gives about four fifths of the total power, most of it from its slow edges in the wait. The estimate is pessimistic, because a stage held at its switching point counts all of its low-frequency noise. The master latch and the class-C stack are held in these runs and add no noise, and the ladder's noise adds to the pulse's amplitude, not its timing.

## Area

The drawn core covers 18,940 µm² (core.area_um2, signoff/core.toml in the same run), 167 by 113 µm.

![Core layout](core_layout.png)

The whole macro is estimated at about 0.12 mm² without the three inductors: the core, about 100,000 µm² for the bypass (51,000 µm² of thin-oxide gate, doubled for its fingers and contacts), 1,690 µm² for the filter's two MIM capacitors and under 1,000 µm² for the power manager. The inductors are outside this estimate. Drawn as planar spirals they would take more area than the rest of the macro.

## Not met or not measured

- The crossings of the ranges (`make crossings`, extracted core, outside CI) meet every row that binds there (doc/crossings.md). The energy is 82.0 pJ at sf and 87.1 pJ at ff with 1.98 V, 70 C and cap high, over 80 pJ, but the specification sets energy at tt only.
- Some rows hold with little to spare: the thin switch's stress at ff_cold (1.96 V against 1.98 V), the low band edge at ss_cold (3.13 GHz against 3.1 GHz), the core's DRVG width at ss_cold (163 ps against 170 ps) and the energy at tt (75.5 pJ against 80 pJ).
- The rail margin at ff_hot is 119 ps, over the 100 ps limit but under the design's 150 ps target.
- The power manager, the bypass and the filter are not drawn. The inductors are lumped models, and nothing in this release checks an inductor's layout, coupling or self-resonance.
- Mismatch is run at tt only (width testbench, 30 samples). The other rows are run with one mismatch draw.
