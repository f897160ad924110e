# mamut-edge datasheet

mamut-edge is a power-gated impulse-UWB transmitter macro for the uplink of a remotely powered RFID tag, on SKY130 at 1.8 V (1.62 to 1.98 V, 0 to 70 C). Each rising edge of CK samples DATA and POL. A one wakes the pulse path, which sends one pulse in the 3.1 to 5 GHz band into the 50 Ω antenna port and then puts itself back to sleep without waiting for CK to fall. POL sets the pulse's sign: low sends the first release's pulse, high the same pulse inverted, so a tag can send BPSK or spread its spectral lines. A zero leaves the macro asleep whatever POL is, and only the flip-flops' clock inputs switch.

The pulse path uses multi-threshold power management. Only the edge combiner, which sets the width of the drive pulse, uses low-threshold devices (nfet_01v8_lvt), and it runs from virtual rails (VVDD, VGND) that a header and a footer connect only while a pulse is made. The power manager, the switches and the driver are always powered and use nfet_01v8 and pfet_01v8, with every pfet that is off asleep drawn longer than the minimum. The driver starts and ends its gate pulse DRVG from two separate always-on paths, so that DRVG reaches the internal supply at every corner while its width follows the combiner. The driver has two such paths, A and B, below one combiner, and POL enables one of them. Each path's DRVG drives its own thin-oxide class-C switch under a thick-oxide cascode, on one end of a centre-tapped transformer whose centre tap is at VDD. A current drawn from DRAIN (path A) pulls the secondary down and one drawn from DRAINB (path B) pushes it up, and the secondary kicks a third-order Bessel-Thomson band-pass ladder. Only one path fires per pulse, so the energy does not double, and the idle stack's capacitance is part of the ladder's tuning.

## Block diagram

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

The core (switches, combiner, trim and both drive paths) is drawn and extracted. The power manager, the supply bypass and the filter are schematics. The transformer is three lumped windings of Q 12 at 4 GHz, each primary half coupled to the secondary at k = 0.75 and the halves to each other at 0.5625, and the ladder's two inductors are lumped models of the same Q.

## Ports

| port | direction | function |
|---|---|---|
| CK | input | bit clock, rising edge samples DATA |
| DATA | input | bit to send, changed on CK's falling edge |
| POL | input | polarity of the pulse, sampled with DATA: low for the first release's pulse, high for the inverted pulse |
| TRIM0, TRIM1, TRIM2 | input | pulse-width trim, two's complement with TRIM2 the sign, static; tie low for the nominal width |
| RFOUT | output | 50 Ω antenna port, AC-coupled |
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | substrate and every ground |

The inner nets WAKE, PM, PMB, CKD, DONE, SELA, SELB, VVDD, VGND, NANDB, DELAY2, DRVGA, DRVGB, DRAIN and DRAINB keep these names in every netlist.

## Operating conditions

| parameter | condition |
|---|---|
| supply | 1.62 to 1.98 V, through at most 1 nH and 0.2 Ω |
| temperature | 0 to 70 C |
| CK and DATA | from 50 Ω with 100 ps edges. CK must rise as fast as these characterized edges, because a slow CK edge can send a pulse with the previous bit's polarity. |
| CK rate | 1 Mb/s nominal, 100 kb/s in the model's check |
| CK high time | at least 2 ns (sampling testbench) |
| DATA and POL setup and hold | 150 ps before and 250 ps after CK rises (sampling testbench) |
| TRIM setup and hold | stable from 3 ns before CK rises until the macro is asleep again (trim setup testbench) |
| load | 50 Ω at RFOUT |

## Wake and sleep sequence

![Wake and sleep timing](timing.png)

1. CK rises with DATA high. The wake latch sets WAKE, PM falls and PMB rises, and the header and footer bring VVDD and VGND to the rails.
2. A res_high_po resistor discharging a MIM capacitor raises CKD a fixed wait after WAKE, so the rails have settled before the edge enters the combiner.
3. The combiner's short A path and its MIM-loaded B path meet in a NAND, whose low pulse is NANDB. NANDB's falling edge runs through the always-on NOR of NANDB and not-CKD and two start stages to T2. DELAY2, the B path's node one stage before its falling edge, rises at the end of the pulse and runs through the stop NAND of DELAY2 and CKD and two stop stages to STOPB. A drive NAND of T2 and STOPB makes T3, which falls with T2 and rises with STOPB, and the output stage inverts T3 into DRVG. Only T3 and DRVG carry the pulse's width, so DRVG reaches the internal supply even where the drive chain is slow against the pulse, as at ff with 1.62 V.
4. The class-C switch conducts for the width of DRVG, and the ladder rings the pulse out into RFOUT.
5. DONE, a slow-rising tap of CKD, clears WAKE. CKD falls, then PM rises and PMB falls, and the combiner sleeps.

Crossings of VDD/2 after CK at tt, from the pulse testbench with the extracted core (`make plots` with the netlists of commit 35b0193, the first one of the bits 0 1 1 0):

| event | WAKE up | PM down | CKD up | NANDB down | NANDB up | DRVG up | DRVG down | DONE up | WAKE down | CKD down | DONE down | PM up |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ns | 0.104 | 0.145 | 0.430 | 0.582 | 0.700 | 0.784 | 0.901 | 1.542 | 2.061 | 2.352 | 2.515 | 2.625 |

Every state of the flip-flops at power-up reaches sleep within 20 ns without a clock edge and sends at most one pulse (power-up testbench, below).

## Results

This section, the power, pulse and jitter tables and the wake timing below were written for the release before the trim and the polarity, and their figures are those of that CI run; the trim moved the stop stage, the precharge of delay1 and NANDB's edge_a pfet, and the README's results table gives the rows of the present circuit from the CI run of commit 4e3b5e7, the section Polarity gives both polarities, the trim's tables are in the section Pulse-width trim, and these sections have not been rerun. Every figure in this table comes from `signoff run signoff/mamut_edge.toml` in the CI run on commit 35b0193 (`bash .ci/run` with an empty HOME on a fresh clone), at the five corners below. Every whole-macro testbench simulates the drawn core extracted (capacitance only), with the power manager, the bypass and the filter as schematics, so every figure here is from the extracted layout except the model's agreement and the jitter, which are model figures computed from runs of the same netlists.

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
| swing on 50 Ω (pulse, Vpp) | at least 0.8 | 1.23 | 0.942 | 0.865 | 1.21 | 1.43 |
| -10 dB low edge (pulse, GHz) | at least 3.1 | 3.30 | 3.15 | 3.14 | 3.46 | 3.44 |
| -10 dB high edge (pulse, GHz) | at most 5.0 | 4.76 | 4.69 | 4.68 | 4.85 | 4.78 |
| -10 dB width (pulse, GHz) | at least 0.5 | 1.45 | 1.53 | 1.54 | 1.37 | 1.32 |
| energy a pulse, to 300 ns after CK (pulse, pJ) | at most 80 at tt | 76.4 | | | | |
| sleep current (sleep, µA) | at most 1 at ff_hot | | | | 0.093 | |
| CK to the output envelope's peak (pulse, ns) | at most 2 | 1.39 | 1.70 | 1.69 | 1.20 | 1.17 |
| rail margin (pulse, ps) | at least 100 | 211 | 280 | 257 | 145 | 175 |
| NANDB width σ/mean, 30 mismatch samples (width) | at most 0.10 at tt | 0.0063 | | | | |
| jitter, model estimate from .noise (jitter, ps rms) | at most 3, stretch | 0.319 | 0.458 | 0.491 | 0.230 | 0.218 |
| swing at tt (pulse, Vpp) | at least 1.2, stretch | 1.23 | | | | |
| model against three 100 kb/s periods (model, %) | at most 12 | 0.22 | 1.03 | 0.70 | 1.41 | 0.08 |
| rail bounce (pulse, % of VDD) | at most 5 | 3.52 | 3.14 | 3.30 | 3.80 | 3.79 |
| thin-oxide switch stress, any two terminals (pulse, V) | at most 1.98 | 1.80 | 1.65 | 1.65 | 1.94 | 1.96 |
| thick-oxide cascode stress (pulse, V) | at most 5.0 | 3.64 | 3.03 | 2.88 | 3.92 | 4.29 |
| DRVG before CKD rises (pulse, % of VDD) | at most 10 | 0.0000 | 0.0000 | 0.0001 | 0.0000 | 0.0000 |
| supply dip (pulse, %) | at most 10 | 5.68 | 5.64 | 5.61 | 5.28 | 5.93 |
| supply overshoot (pulse, %) | at most 5 | 3.96 | 3.94 | 3.99 | 3.61 | 4.07 |
| power-up states not asleep (pm_powerup) | 0 | 0 | 0 | 0 | 0 | 0 |
| power-up return to sleep (pm_powerup, ns) | at most 20 | 10.2 | 12.0 | 11.3 | 10.0 | 10.0 |
| wrong wakes at 150 ps setup, 250 ps hold (pm_timing) | 0 | 0 | 0 | 0 | 0 | 0 |
| DRVG peak against the internal supply (one_pulse, %) | at least 97 | 103.8 | 105.4 | 105.4 | 100.7 | 102.9 |
| DRVG peak at ff, 1.62 V, 70 C, 30 mismatch samples (one_pulse, %) | at least 97 | | | | 100.7 to 102.6 | |
| swing at ff, 1.62 V, 70 C, 30 mismatch samples (one_pulse, Vpp) | at least 0.8 | | | | 0.917 to 0.976 | |
| thin switch drain to source (one_pulse, V) | at most 1.90, design target | 1.58 | 1.36 | 1.39 | 1.79 | 1.76 |
| thin switch drain to gate (one_pulse, V) | at most 1.90, design target | 1.61 | 1.46 | 1.43 | 1.81 | 1.77 |
| energy a pulse (pulse, pJ) | at most 76 at tt, design target | 76.4, missed | | | | |

The rows from rail bounce down are the project's own, and the last three are design targets that gate nothing (stretch rows). The two rows at ff with 1.62 V and 70 C run the one-pulse testbench, one CK edge from the DC sleep point over 40 ns at a 5 ps step, at that crossing of the specified ranges, since signoff runs a row at a supply other than its corner's. The DRVG peak is DRVG's largest value over the internal supply (the VDD pin behind its 1 nH and 0.2 Ω) at the same instant, so it reads over 100% where DRVG rides above a dipping supply. Across the 30 samples the swing moves by 0.37% for each picosecond of NANDB width (least-squares slope, NANDB 109.7 to 113.3 ps, swing 0.917 to 0.976 Vpp). The drive pulse itself, from the same pulse runs:

| figure (pulse) | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| NANDB width (ps) | 119 | 175 | 166 | 88 | 90 |
| DRVG width at half height (ps) | 117 | 160 | 167 | 89 | 90 |
| drain peak (V) | 3.64 | 3.03 | 2.88 | 3.92 | 4.29 |

The drain rings up to 4.29 V at ff_cold. The thick-oxide cascode (nfet_g5v0d10v5, rated 5 V) takes it, and the thin-oxide switch below sees at most 1.79 V from drain to source and 1.81 V from drain to gate, under the 1.90 V design target. Across gate and source it sees DRVG itself, 1.96 V at ff_cold, which is bounded by the internal supply and held under the 1.98 V row. The core alone, driving the filter from one CKD edge in signoff/core.toml, gives DRVG widths of 111, 155, 155, 85 and 85 ps at the five corners (core testbench, extracted core, same run), against the project's row of 55 to 170 ps.

## Pulse-width trim

TRIM[2:0] sets the width of DRVG, to trade swing for energy. It moves the band little (below). The stop NAND, NAND(DELAY2, CKD), has its tail on an array of eight nfet_01v8 (L 0.2 um) to VSS. One leg is always on and seven are switched by a static thermometer decode of TRIM on VDD and VSS, each leg on for every code at or below its own. A code thus sets how fast STOPG falls after DELAY2 rises, and moves only the end of DRVG. NANDB and the start path keep their width at every code, so the start path never carries a pulse narrower than the nominal one. Code 000 leaves three of the seven legs off and four on. TRIM must be stable from 3 ns before CK rises until the macro is back asleep (PM high), because the width follows TRIM until the stop edge. The trim setup testbench steps TRIM between 100 and 011 at 3, 2, 1.5, 1, 0.5 and 0 ns before CK and finds the width within 1% of its settled value from 1.0, 1.5, 1.5, 0.5 and 1.0 ns on at tt, ss_cold, ss_hot, ff_hot and ff_cold. Changes after CK were not run.

The tables come from the trim testbench, the one-pulse deck at each code with the core extracted, in the CI run of 4e3b5e7.

| DRVG width (ps) at code | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| 100 | 83.8 | 135.9 | 119.3 | 64.6 | 63.4 |
| 101 | 89.8 | 144.3 | 128.6 | 69.0 | 67.0 |
| 110 | 95.5 | 152.3 | 137.3 | 73.3 | 70.6 |
| 111 | 101.0 | 160.0 | 145.6 | 77.5 | 74.3 |
| 000 | 106.8 | 167.9 | 153.9 | 82.0 | 78.3 |
| 001 | 117.4 | 182.7 | 169.0 | 90.1 | 85.6 |
| 010 | 129.1 | 198.8 | 184.7 | 99.4 | 94.1 |
| 011 | 143.3 | 217.7 | 202.3 | 111.2 | 104.9 |

| lowest over the codes | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| DRVG peak (%) | 99.4 | 105.0 | 101.1 | 96.5 | 100.0 |
| swing (Vpp) | 0.893 | 1.064 | 0.863 | 0.768 | 0.889 |
| range (%) | -21.6 to +34.1 | -19.1 to +29.7 | -22.5 to +31.4 | -21.2 to +35.6 | -18.9 to +34.1 |

| band (GHz) at code | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| 100 | 3.35 to 4.51 | 3.22 to 4.44 | 3.23 to 4.44 | 3.47 to 4.54 | 3.46 to 4.42 |
| 000 | 3.33 to 4.46 | 3.21 to 4.44 | 3.21 to 4.43 | 3.45 to 4.43 | 3.42 to 4.26 |
| 011 | 3.32 to 4.45 | 3.22 to 4.43 | 3.21 to 4.43 | 3.40 to 4.35 | 3.35 to 4.16 |

| tt, code | 100 | 101 | 110 | 111 | 000 | 001 | 010 | 011 |
|---|---|---|---|---|---|---|---|---|
| swing (Vpp) | 0.893 | 0.927 | 0.956 | 0.989 | 1.023 | 1.081 | 1.144 | 1.219 |
| energy, one-pulse count (pJ) | 62.2 | 66.4 | 69.8 | 72.8 | 75.8 | 81.2 | 87.1 | 94.4 |
| low edge (GHz) | 3.35 | 3.34 | 3.34 | 3.34 | 3.33 | 3.33 | 3.32 | 3.32 |
| high edge (GHz) | 4.51 | 4.50 | 4.49 | 4.48 | 4.46 | 4.44 | 4.44 | 4.45 |

The specification's rows bind at code 000. The trim moves the band's midpoint by at most 0.05 GHz over the eight codes at tt, ss_cold and ss_hot, 0.13 GHz at ff_hot and 0.19 GHz at ff_cold, where the wide codes lower the high edge, and the midpoint is highest at code 100 at every corner (3.83 to 4.00 GHz), so the trim can't centre the band on a die. At tt the energy exceeds 80 pJ from code 001 up. At ff_hot the swing holds 0.8 Vpp only from code 101 up (0.768 Vpp at code 100), and DRVG peaks at 96.5% of the internal supply at code 100, both listed in signoff/pending. The sleep current at ff_hot was 93.5 nA at code 100 and 95.5 nA at code 011 on the single-stack core of the release before the polarity, because the decode's leakage depends on its state (`make crossings`, the sleep testbench at every code, not rerun). The model testbench runs the core at every code and gives each code's Eap and pulse in its record.

## Polarity

POL is sampled with DATA on CK's rising edge by a static master-slave flip-flop in the power manager, whose master copies the DATA master's devices, so POL has DATA's setup and hold. Its slave's complementary outputs, buffered as SELA and SELB, are static from about 100 ps after CK until the next rising edge, and every testbench that runs the flip-flop finds them settled before CKD rises (278 ps ahead at ss_cold in the power manager's testbench, schematic). POL may therefore change at any time outside the 150 ps before and 250 ps after CK's rising edge, and the pattern testbench changes it on CK's falling edge. A zero leaves both paths asleep whatever POL is, and the flip-flop's state does not change which rails are powered, so every state at power-up reaches sleep as the others do (power-up testbench).

SELA enables path A, whose stack sinks from DRAIN, and SELB path B on DRAINB. In each path the NAND of CKD and the enable replaces the inverter that made not-CKD, so a disabled path's start NOR stays low, and an inverter of its output gates the stop NAND, so the disabled path's stop stages never switch. Only one stack fires per pulse, and the idle stack's drain capacitance tunes the transformer's other half.

The pulse testbench sends its first one with POL low and its second with POL high, and each of its figures is the worse of the two. The pattern testbench drives POL from a PRBS7 stream (x^7 + x^6 + 1 from the all-ones state), and a one counts as an error unless its pulse correlates at 0.9 or better, in magnitude and sign, with a reference: a copy of the ladder driven by a copy of path A's stack from a 110 ps gate pulse of the testbench's own, inverted for POL high. The reference is moved so that the centre of its gate pulse meets the centre of the macro's drive (DRVGA plus DRVGB, which does not tell the polarity), and then by the lag within 60 ps, under a quarter of the carrier's period, that gives the largest magnitude. A pulse and the reference's negative thus give about -1. The planted fault that takes the enables from the wrong side of the polarity latch sends every pulse on the other path (with POL low, path B's DRVG reaches 101% of VDD in the pulse testbench at tt), and fails the sampling row, whose testbench checks SELA and SELB after each edge and counts 10 errors at tt.

In the CI run of commit 4e3b5e7 every one of the pattern testbench had a single pulse of the right polarity, correlating with its polarity's reference at 0.945 or better at tt, but the pattern's ones ring past its silence level at tt, ff_hot and ff_cold (README, Results). The pulse testbench gives, per polarity, from that run (extracted core, figures of each one taken from the same pulse runs):

| figure (pulse, extracted) | POL | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| swing (Vpp) | low | 1.019 | 1.246 | 1.060 | 0.879 | 0.969 |
| swing (Vpp) | high | 1.038 | 1.257 | 1.057 | 0.849 | 0.977 |
| -10 dB band (GHz) | low | 3.328 to 4.454 | 3.206 to 4.432 | 3.202 to 4.420 | 3.446 to 4.427 | 3.420 to 4.260 |
| -10 dB band (GHz) | high | 3.322 to 4.408 | 3.204 to 4.414 | 3.202 to 4.412 | 3.452 to 4.424 | 3.412 to 4.225 |
| energy to 300 ns after CK (pJ) | low | 76.0 | 69.6 | 63.3 | 87.9 | 93.7 |
| energy to 300 ns after CK (pJ) | high | 75.6 | 69.9 | 62.4 | 81.9 | 92.8 |
| CK to the envelope's peak (ns) | low | 1.41 | 1.83 | 1.82 | 1.13 | 1.07 |
| CK to the envelope's peak (ns) | high | 1.42 | 1.84 | 1.82 | 1.15 | 1.07 |
| thin switches, any two terminals (V) | low | 1.822 | 1.682 | 1.661 | 1.955 | 1.977 |
| thin switches, any two terminals (V) | high | 1.821 | 1.682 | 1.660 | 1.923 | 1.975 |
| correlation of the two pulses | both | -0.9981 | -0.9990 | -0.9985 | -0.9974 | -0.9983 |
| idle path's DRVG (% of VDD) | worse | 0.22 | 0.22 | 0.24 | 0.22 | 0.19 |

The energy row binds at tt only, where both polarities stay under 80 pJ. The model takes each polarity's Eap and pulse from its own core run at the corner being judged, and gives 75.54 pJ for POL low and 75.54 pJ for POL high at tt, with the two modelled pulses correlating at -1.000 at every corner (model testbench, same run). The plot below passes the 64-bit pattern through the model's two pulses at tt: sent as on-off keying, every one adds in phase at each multiple of 1 MHz, and with the PRBS7 polarity the 33 ones sum to 3 there, so the lines fall by 20.8 dB into the spread of the rest (model figure, written from that run's model record by model/plots.py).

![Pattern spectrum with and without polarity](keying_spectrum.png)

## Power

Mean power follows

P = Eap · rate + E_ck · f_ck + P_sleep

where rate is the rate of ones, f_ck the clock rate, Eap the energy of a one less that of a zero, E_ck the energy of a zero's clock period and P_sleep the power asleep. The model (model/mamut_edge.py) takes its parameters from two runs at the corner being judged, made by the model testbench (`python3 -m model.bench`, through signoff):
- the power manager with the core as its load, a zero and then a one at 1 Mb/s from the DC sleep point, with the power manager's own supply current metered, gives E_ck, its share of Eap, its sleep current and the sequence's times;
- the extracted core driving the ladder, woken by the power manager on the same supply connection with the power manager's current metered out, gives the rest of Eap from 1 ns before the CK edge to 200 ns after it, the core's sleep current and the current into the ladder through C1.

The testbench then runs the whole macro for three 100 kb/s periods with the bits 1 0 1 and compares its mean supply power with the model's.

| model figure (model testbench, same run) | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| Eap (pJ) | 76.2 | 61.4 | 62.7 | 85.8 | 96.1 |
| of which the power manager (pJ) | 2.31 | 1.81 | 1.88 | 2.88 | 2.78 |
| E_ck (fJ) | 78.5 | 63.2 | 65.6 | 98.7 | 93.5 |
| P_sleep (nW) | 0.976 | 0.170 | 4.88 | 137 | 2.65 |
| model at 100 kb/s, bits 1 0 1 (µW) | 5.09 | 4.10 | 4.19 | 5.87 | 6.42 |
| whole macro at 100 kb/s, bits 1 0 1 (µW) | 5.10 | 4.14 | 4.16 | 5.95 | 6.42 |
| error (%) | 0.22 | 1.03 | 0.70 | 1.41 | 0.08 |

The energy of a pulse divides at tt into 2.31 pJ for the power manager, 27.6 pJ for the core's own supply (the drive chain, the combiner and the switches) and 46.3 pJ for the drain current through L1. The last two come from a hand run of the model testbench's core deck at tt with L1's supply end metered apart, over the same 200 ns window. The pulse testbench, which counts the whole macro's supply charge to 300 ns after CK, reads 76.36 pJ against the model's 76.23 pJ. The model's P_sleep is taken at the DC sleep point, 69 nA at ff_hot, while the sleep testbench, which takes the worst of four states held 5 µs after a one or a zero with CK high or low, gives 0.093 µA there.

![Mean power against rate](power_rate.png)

With every bit a one, the model gives 77 nW at 1 kb/s and 0.76 mW at 10 Mb/s at tt. At ff_hot the sleep power exceeds the pulses' below 1.6 kb/s.

![Rate against range](rate_range.png)

With 0 dBi antennas, a 915 MHz downlink at 4 W EIRP and 15% harvester efficiency, the harvested power pays for 53 kb/s of ones at 10 m in free space (model, tt). The efficiency is a parameter of `python3 -m model.plots`.

## Pulse

![Pulse and spectrum](pulse_spectrum.png)

The pulse above is RFOUT from the pulse testbench at tt with the extracted core, 1.23 Vpp with its -10 dB band from 3.30 to 4.76 GHz over 10 ns from the CK edge. The model's pulse, the current into the ladder through C1 passed through the ladder's transimpedance from an AC run, gives at the five corners:

| model pulse (model testbench, same run) | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| swing (Vpp) | 1.23 | 0.939 | 0.865 | 1.20 | 1.43 |
| -10 dB band (GHz) | 3.31 to 4.76 | 3.16 to 4.70 | 3.15 to 4.69 | 3.47 to 4.86 | 3.45 to 4.78 |
| CK to the output envelope's peak (ns) | 1.39 | 1.70 | 1.69 | 1.20 | 1.17 |

## Jitter

The jitter of the pulse against CK is a model estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in a transient. The jitter testbench (`python3 -m model.jitter`, through signoff) holds each of the 14 stages from CK to DRVG at its switching point with a DC source on its input, integrates the stage's output noise from 1 MHz (the bit rate) to 100 GHz, and divides it by the slope of the same edge in a transient of one wake. The wait's ramp is biased by a DC current instead, so that the noise of its res_high_po resistor stays in. The stages add in power. The noise runs use ngspice's default sparse solver, because KLU refuses .noise.

| jitter, model estimate from .noise (jitter testbench, same run, ps rms) | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| total | 0.319 | 0.458 | 0.491 | 0.230 | 0.218 |
| largest stage, the wait's sense inverter | 0.164 | 0.285 | 0.283 | 0.113 | 0.101 |

The power manager gives about four fifths of the total power, most of it from its slow edges in the wait. The stages are those of DRVG's leading edge, through the start path. The stop path sets the pulse's end and width, not its timing, and is not in the sum. The estimate is pessimistic, because a stage held at its switching point counts all of its low-frequency noise. The master latch and the class-C stack are held in these runs and add no noise, and the ladder's noise adds to the pulse's amplitude, not its timing.

## Area

The drawn core covers 40,757 µm² (core.area_um2, signoff/core.toml), 393 by 104 µm. It doubled from the 19,751 µm² of the release before the polarity, because each drive path carries its own 8,600 µm thick-oxide cascode and 920 µm switch.

![Core layout](core_layout.png)

The whole macro is estimated at about 0.14 mm² without the transformer and the two ladder inductors: the core, about 100,000 µm² for the bypass (51,000 µm² of thin-oxide gate, doubled for its fingers and contacts), about 2,000 µm² for the filter's five MIM capacitors and under 1,000 µm² for the power manager. The magnetics are outside this estimate, and drawn as planar windings they would take more area than the rest of the macro.

## Not met or not measured

- The pattern's rows miss at tt, ff_hot and ff_cold (32, 33 and 33 errors in the CI run of 4e3b5e7). Each error is a one whose ring-down still shows over 0.08 Vpp at RFOUT 2 ns after its peak, up to 0.159 Vpp at ff_cold, because the ladder was tuned on a netlist that merged the core's fingers with nf and the drawn core's band is narrower. The ladder has to be retuned to the drawn core. Until then the planted fault of the footer on PM, which only the pattern's row at tt catches, catches nothing. All three are in signoff/pending.
- The trim's lowest swing is 0.768 Vpp at ff_hot at code 100, and DRVG reaches 96.5% of the internal supply there (trim testbench, extracted core, same run). Both rows are in signoff/pending after three attempts each (failure notes). Code 000 meets every row.
- At the wide codes at ff_cold the switch sees up to 1.984 V, over the 1.98 V design target at those codes; the specification's stress row binds at code 000.
- TRIM changes after CK were not simulated; the datasheet asks for TRIM to be held until the macro sleeps.
- In the CI run of 4e3b5e7 the jitter testbench gave 0.322, 0.469, 0.510 and 0.232 ps at tt, ss_cold, ss_hot and ff_hot (model estimate), and stopped at ff_cold, where its search left the start NOR's output at 0 V instead of its switching point, so the stretch row has no figure there; the jitter table above is from the earlier run.
- The energy at tt is 76.003 pJ, under the 80 pJ limit but over the 76 pJ design target (doc/failures.md gives the three attempts on the single-stack core).
- At the crossing of ss, 1.62 V and 0 C with cap low, the -10 dB high edge is 4.53 GHz in the one-pulse testbench and 4.52 GHz in the pulse testbench (`signoff sim crossings/crossings.toml`, extracted core, without mismatch). The other crossings in doc/crossings.md are those of the single-stack core and were not rerun.
- The energy is 80.8 pJ at sf and 88.6 pJ at ff with 1.98 V, 70 C and cap high (`make crossings`), over 80 pJ, but the specification sets energy at tt only.
- Some rows hold with little to spare: the thin switch at ff_cold (1.977 V against 1.98 V, which is DRVG itself at full height) and the swing at ff_hot (0.849 Vpp against 0.8 Vpp, and 0.836 Vpp at ff with 1.62 V and 70 C).
- The power manager, the bypass and the filter are not drawn. The transformer and the inductors are lumped models, and nothing in this release checks their layout, coupling or self-resonance, or the drain tank's loop inductance through the core's straps. The ladder is tuned for a coupling factor of 0.75 from each primary half to the secondary, and a drawn transformer that couples 0.1 more or less moves a band edge past its limit at tt or ss_cold (polarity block testbench, schematic), so the ladder must be tuned again to the drawn transformer's coupling.
- The sleep current rose from 0.094 µA to about 0.18 µA at ff_hot with the second drive path and the polarity flip-flop, under the 1 µA row, and the sleep testbench runs it with POL stored high and stored low.
- The block testbenches drive_pulse and drive_sleep (benches/blocks.toml, outside CI) have no supply bypass, so their swing and DRVG height read low, and supply_pulse still instantiates the driver of the first release and does not run.
- `make crossings` and `make plots` were not rerun on the two-path core, so doc/crossings.md and the plots other than the pattern's spectrum are those of the single-stack core.
- Mismatch is run at tt (width testbench, 30 samples) and at ff with 1.62 V and 70 C (one-pulse testbench, 30 samples). The other rows are run with one mismatch draw.
