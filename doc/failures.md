# Design failures

Each entry gives what failed, its cause and the fix.

## Measurement tests with wrong expectations
Two rail-margin tests expected 410 ps and 210 ps where the synthetic rail reaches 95% of VDD 80 ps after its ramp's midpoint, not 100 ps. The expectations were recomputed from the ramp (420 ps and 220 ps); the measurement was right.

## Pattern source in ngspice
ngspice rejected a PAT() pattern source on a voltage source ("unknown parameter (pat)"). The DATA source of the pattern testbench is a PWL written by `python3 -m benches.pattern_source` from the pattern's hex value.

## Pulse testbench too slow to simulate
The first pulse testbench used a 1 ps print step over 3.52 us, which ngspice also takes as its largest time step, and it had not finished after 10 minutes. The print step is now 50 ps (the pattern testbench 0.5 ns), and ngspice's own step control refines the step around each pulse. The whole pulse testbench then ran at tt in under two minutes.

## Let vectors renamed in the raw file
ngspice wrote the testbench's `let` vectors as v(name) and i(name) once they carried a unit, so the measurement found no vectors. The reader now takes a name from inside v() or i() as well.

## First assembled macro: wait and pulse far too long
At tt the first assembly (pulse testbench, schematic) gave a CK-to-peak delay of 3.57 ns, a rail margin of 2094 ps, a NANDB pulse of 566 ps, a DRVG pulse of 811 ps, 220 pJ a pulse and 0.65 Vpp. The wait of the first-cut power manager is set by long-channel weak inverters and a 32 fF MIM load, which together give about 2 ns instead of 280 ps, and the combiner's B path delays by several times its 80 ps target with the CKD edge that this power manager gives. Both are still open: the wait's weak devices must be shortened and the combiner's string retuned on the power manager's real CKD edge.

## Wait of the power manager about 2 ns
The first power manager built its wait from long-channel (0.6 um) weak inverters and a 32 fF MIM load, which gave a rail margin of 2094 ps and a CK-to-peak delay of 3.57 ns at tt (pulse testbench, schematic). The weak devices now have the minimum length and the MIM load is 8 fF, which gave 436 ps of margin and 2.04 ns of delay at tt.

## Driver block testbench (driver_pulse, schematic, driver and filter alone)
- DRVG never rose at tt. The NOR's 2 um series pfets and small first taper stages were too slow for an 80 ps NANDB pulse, which shrank at each stage. The NOR pfets were widened to 6 and 12 um and the taper brought near a fan-out of three.
- A strongly skewed taper stretched DRVG to 770 ps, because each weak trailing-edge device lengthened the pulse. The taper now has near-balanced ratios with only a mild skew.
- The 55 ps NANDB pulse of ff_hot still dies in the taper (open). Its second stage is the weak link, and widening it overloads the first stage and stretches DRVG to 314 ps at ss_cold. The taper needs more stages of smaller fan-out.
- With 40 pF of decoupling the internal VDD rang to 2.22 V at tt behind the 1 nH supply connection. About 100 pF of MIM decoupling holds it at 1.98 V.
- The filter peaked at 4.27 GHz because the driver's drain capacitance was smaller than assumed. A 7.2 pF drain MIM centres it at 3.99 GHz.
- The quiescent current read 26 uA because it was averaged during the supply's ring after the CKD edge. CKD is now held high from DC in that testbench.

## Power manager: slow clock path and late footer
A transmission-gate slave latch gave 173 to 191 ps from CK to PM at tt. It was replaced by a wake latch that CK sets directly (wake_bar = not(CK and master, or WAKE and done_bar)), which gives 128 to 132 ps. With PMB taken after PM, the header turned on first and pushed VGND up to 0.6 V, so the rails took 121 to 168 ps to settle. PMB now comes from wake_bar and the footer turns on about 40 ps before the header (pm_tran testbench, schematic).

## Power manager: wait spread over the corners (three attempts)
A header replica followed by inverters, then a Schmitt trigger, then positive feedback each gave a PM-to-CKD wait that spread 2.0 to 2.3 times between ss_cold and ff_hot (745 against 357 ps in the first), so the rail margin ran from 561 to 598 ps at ss_cold and 212 to 239 ps at ff_hot. The gate delays after the slow ramp sat in series with it. The wait is now a res_high_po resistor discharging a MIM capacitor in parallel with the PM path, sensed by an nfet near its own threshold, whose shift offsets the res and cap corners. The rail settling itself varies only from 42 to 89 ps over the corners, so no replica is kept. The margin is 144 to 288 ps over the five corners in the pulse testbench (schematic), under the 150 ps target only at ff_hot.

## Power manager: setup at ss_cold and release of the rails
With DATA set up 150 ps before CK, the master latch wrote the old value back through a three-stage loop at ss_cold (4 errors in pm_timing). A small keeper inverter shortens the loop and the input gate and NAND were enlarged, which gave 0 errors. The rails were first released before CKD had fallen, so PM and PMB are now gated by a copy of CKD, kept off the CKD net itself because its load slowed PM.

## Drive pulse: B path charged by a pfet
A B path whose loaded node was charged through a pfet spread the NANDB width 2.4 times between ff_hot and ss_cold. The loaded node now falls through an LVT nfet into a MIM capacitor tied to VGND, which also draws nothing from the rails.

## Filter: band margins against swing
With the first-cut ladder and a 170 ps drive at ss_hot, the pulse's low -10 dB edge fell to 3.03 GHz, under 3.1 GHz (filter_pulse testbench, stand-in drain current). A ladder narrowed to a 1.0 GHz band held 150 MHz at both edges, but gave 35 to 40% less swing for each pC of drain charge, and with the new core the whole macro reached only 0.44 Vpp at ss_cold and 0.62 Vpp at tt (pulse testbench, schematic). The first-cut ladder was kept instead, with its drain capacitor reduced by the core's own 3.43 pF and every capacitor scaled for a 4.9% higher centre, which puts equal margins at the two band edges: 3.15 to 4.90 GHz and at least 0.91 Vpp over the five corners. The 150 MHz band margin of the plan is not held; the margins are 49 MHz at 3.1 GHz (ss_hot) and 97 MHz at 5.0 GHz (ff_hot).

## Supply bypass sized without the driver's MIM
Once the driver's 100 pF of MIM decoupling was removed, a bank of 186 pF with 94 pF damped gave 10.4% dip and 5.1% overshoot for 30 pC at ss_hot (supply_pulse testbench). The bank is now 283 pF of thin-oxide MOS capacitance with 126 pF in a damping branch behind 0.4 ohm. A damping resistor at sqrt(L/C), 1.86 ohm, raised the dip to 9.4%, so the resistor is smaller than the textbook value.

## Rail bounce of the new combiner
The NAND that drives the NOR's 20 um pfet took enough charge from the rails that VVDD fell 5.1% below VDD at tt and 5.7% at ff_hot through the 60 um header (pulse testbench, schematic). The header was widened to 90 um and the footer to 36 um, which gave at most 4.0%. The stiffer rails narrowed NANDB by about 8 ps, and at ss_cold the DRVG pulse no longer reached full swing (0.49 Vpp), so the combiner's B-path MIM went from 1.2 to 1.6 um, which restored 0.91 Vpp.

## Rail bounce measured during the wake
At the second one of the pulse testbench the rails have not fully collapsed, NANDB follows VVDD up at the wake, and the bounce window opened on that wake edge, giving 18.4% at ff_hot. The window now opens at CKD's rising edge, since NANDB can only switch for a pulse after CKD, and the rails' settling before CKD is judged by the rail margin.

## Drive chain on the way to a short pulse
- Sized from the first cut, the taper never fired: T1 reached only 0.49 V because a 2.5 um nfet drove about 80 fF. Each stage is now sized from its load.
- The NOR with long series pfets (16 um at 0.25 um, 6 um at 0.18 um) reached only 1.3 V within a 95 ps NANDB. The NANDB pfet is now 20 um at 0.15 um, under a CKB pfet 3.7 times wider.
- With the A path taken straight from CKD, CKB and NANDB fell together and the NOR rose 95 ps late. The A path is buffered and the CKB inverter is skewed.
- A one-stage B path gave a triangular NANDB that bottomed at 0.15 to 0.19 V, because edge_b began to fall as soon as edge_a rose. The B path has three stages.
- The taper has a width cliff. Below a NANDB of about 110 ps at tt (about 175 ps at ss_cold) DRVG collapses, and just above it DRVG moves about twice as fast as NANDB, so the DRVG window at tt (85 to 105 ps) is not held exactly: DRVG is 111 ps at tt in the pulse bench (schematic).

## First drawn core: design rules
The first gdstk core had three kinds of DRC errors. Via stacks at the supply straps landed on rails that already carried a row of via1 cuts, so cuts overlapped (via.1a_b, via.2). Met3 came within 1.2 um of both MIM bottom plates and within 1.34 um of their top plates (capm.2b_a, capm.11). The 20 um cascode fingers were more than 15 um from any substrate tie (LU.2, 433 places). The stacks on rails now start at met2, the MIM neighbours keep 1.25 and 1.4 um, and substrate ties inside the thick-oxide marker run between the cascode rows and under the switch. LVS matched from the first run.

## Layout script against changed sizes
Two size changes broke the drawn core. A three-finger NAND nfet put its last drain column outside the one-finger pfet's drain bus, so the stub joining them missed the pfet and LVS found NANDB split in two; every stub now sits at the last drain that both devices share. A wider last taper nfet put one of its drain stubs 0.02 um from a DRVG drop (met2 spacing in both tools); stubs within 0.7 um of a drop are left out, since the drop joins that bus.

## Checks that could not run as first written
- The core's testbench listed the bypass and the filter as cells of signoff/core.toml, which have no layout, so its row could only be judged on the schematic. The testbench now includes them as schematics from the project's spice/ folder, and signoff/core.toml lists the core alone.
- `signoff extract` refused to run while signoff/core.toml named the merged netlist, which does not exist before the extraction. The core's configuration judges Magic's own netlist, and only the macro's configuration names the merged one.
- The footer-on-PM fault patched the schematic only. Its context still held the removed wire capacitors, and a schematic that no longer matched the extracted core would have stopped the run instead of failing a row. The patch now changes the schematic and the layout together and rebuilds the layout.

## Extracted core simulated finger by finger
Magic writes one device a finger, about 1,000 for the core, and the whole-macro pulse testbench took 9 min 34 s at tt instead of under a minute. layout/merge.py joins fingers with the same model, width, length and nets into one device and keeps every wiring capacitor. The macro's configuration simulates that netlist (`extracted`), which signoff matches against the schematic; the pulse testbench then ran in 54 s. The first merge wrote the joined fingers with nf, which does not simulate as the drawn fingers (next note).

## Drawn core: drive pulse widened by wiring
With the extracted core the drive pulse grew from 93 ps (schematic without wire loads) to 141 ps at tt (core testbench), and NANDB from 120 to 152 ps. Wiring added 4.9 fF to delay1, 3.4 fF to delay2 and 4.5 fF to edge_b, about a third of each node, 0.3 pF to DRVG and 0.2 pF to T3. The energy rose to 85 to 92 pJ at tt (pulse testbench, extracted core). What was tried, each in the pulse testbench at tt with the extracted core:
- B-path MIM from 1.6 to 1.1 um: NANDB 150 ps, DRVG 138 ps, only 5 ps less.
- B-path devices widened (XMN2 4 um, XMP3 4.2 um, XMN4 3.5 um): NANDB 120 ps, but DRVG collapsed to 35 ps and 0.001 Vpp. The taper's width cliff had moved up with its wiring, and a probe of the drive chain showed T2 peaking at 1.21 V and the NOR at 1.47 V.
- T2's pfet from 135 to 200 um and the NOR's NANDB pfet from 20 to 40 um: the chain fired again but stretched DRVG to 187 ps. Widening the trailing devices of the NOR and T1 together collapsed it again.
- The kept sizes trim the trailing edges of the later stages (T2N 70 um, T4N 640 um) and T1's pfet to 40 um. 45 um gave 77 pJ but only 0.40 Vpp at ff_hot.
This gave DRVG 126, 199, 190, 74 and 84 ps at tt, ss_cold, ss_hot, ff_hot and ff_cold and 77.4 pJ at tt (pulse testbench, extracted core), over the 170 ps target at ss. The next section gives the sizes that met it.

## Drawn core: 1.4 pF of wiring on DRAIN
The extraction gives DRAIN 1.02 pF to MID, mostly the cascode's interleaved met1 source and drain columns over 8,600 um of width, and 0.39 pF to VDD where the drain straps cross the cascode's gate straps. The low band edge fell to 3.00 GHz at ss_cold. XCD went from 42.2 to 31 um (3.57 to 1.93 pF), which gave 3.11 to 4.84 GHz over the five corners (pulse testbench, extracted core).

## Energy against the bypass's damping
Two more damping rows (189 pF behind 0.4 ohm) brought the overshoot at ss_cold from 5.15% to 4.31%, but raised the energy at tt from 79.8 to 86.2 pJ. A class-C switch cut from 1240 to 1100 um saved only 2.7 pJ. The bypass keeps its four damping rows with the 1100 um switch: 77.4 pJ at tt and 4.97% overshoot at ss_cold (pulse testbench, extracted core), both inside their rows with little margin.

## Long-channel taper pfets against the low supply
The wide pfets of the taper that are off in sleep (T2, T4 and the NOR's CKB pfet) were drawn at 0.25 um to hold the sleep current. Their slow leading edges set a width cliff: the taper needed a NANDB of about 130 ps at ff with 1.62 V and 70 C and about 175 ps at ss, while the combiner gave 115 to 124 ps and 183 to 190 ps, so the chain sat on the cliff and its width was trimmed by trailing edges alone. At 0.18 um the chain fired everywhere but stretched DRVG to 199 ps at tt and 302 ps at ss_cold, where the swing fell to 0.30 Vpp. With the trailing devices widened (T1P 45 um, T3P 500 um, T4N 800 um) and T2's pfet back to 135 um, DRVG is 119, 172, 167, 90 and 71 ps at tt, ss_cold, ss_hot, ff_hot and ff_cold, the energy 77.7 pJ at tt and the sleep current 0.071 uA at ff_hot (pulse and sleep testbenches, extracted core). The core's drive_width row is then met at every corner (61 to 163 ps, core testbench).

## No pulse at ff, 1.62 V, 70 C with cap low (five attempts, closed by the fifth)
At this crossing (make crossings) the macro sent no pulse. A probe of the drive chain with the extracted core gives a 108 ps NANDB, a NOR peak of 1.41 V and T2 peaking at 1.20 V of 1.62 V, so the pulse is lost in the taper's second stage. The attempts:
1. A 2.0 um B-path MIM instead of 1.6 um: 0.03 Vpp (schematic).
2. The extracted core with the NOR's NANDB pfet at 40 um and T2's pfet at 200 um: 0.002 Vpp.
3. T2's pfet at 260 um: 0.001 Vpp there, and DRVG stretched to 246 ps at ss_cold, where the swing fell to 0.66 Vpp.
4. The taper's off-in-sleep pfets at 0.18 um with stronger trailing devices (above). T2's pfet at 165 um sends 0.85 Vpp there, but gives 88.6 pJ at tt and 5.4% overshoot at ss_cold. The kept 135 um sends 0.085 Vpp there.
In the first four, every sizing that passed this crossing widened the pulse at tt and ss past the energy and overshoot rows, because the B path's delay and the taper's cliff spread differently with the supply. These attempts ran at ngspice's default truncation tolerance. With trtol 1 (below) and the retuned ladder that sizing sent 0.082 Vpp there (make crossings, extracted core).
5. At trtol 1 every taper and NOR sizing still traded the crossing's swing against DRVG at ss_cold, with about 0.85 Vpp at the crossing costing 185 to 200 ps at ss_cold (core probe). The combiner's NAND swings rail to rail at every corner, so its pfets were used instead. A wider edge_b pfet ends NANDB sooner, by about 1.9 times as much at ss as at ff. The edge_b pfet at 20 um with the delay2 pfet at 2.1 um sent 0.849 Vpp at the crossing, but VVDD bounced 7.04% there, because the pfet draws NANDB's charge from VVDD faster. The kept combiner has the edge_b NAND pfet at 11 um, the edge_a pfet at 16 um, the edge_a NAND pfet at 1.5 um and the delay2 pfet at 3.6 um. It sends 0.851 Vpp at the crossing, and over the five corners gives DRVG of 109 to 163 ps (core testbench), 75.5 pJ at tt, at most 4.49% rail bounce (ff_hot), 4.47% overshoot (ss_cold) and 1.964 V on the thin switch (ff_cold), all from the pulse testbench with the extracted core at trtol 1. The thin switch's stress and the drive width at ss_cold are left with 16 mV and 7 ps to spare.

## Transient tolerance widened the drive pulse
The model's first core run (10 ps steps, PM, PMB and CKD from 50 ohm sources at the power manager's times) gave 70.6 pJ for the core at tt against 77.7 pJ from the pulse testbench, and the model missed the 100 kb/s run by 7.1%. Waking the core from the power manager on a supply of its own gave 70.6 pJ, and on the macro's own supply connection with its current metered out 70.5 pJ. The same core run with the pulse testbench's 50 ps steps gave 78.0 pJ, a 118.6 ps DRVG pulse and 1.32 Vpp, against 70.5 pJ, 103.9 ps and 1.25 Vpp at 10 ps and 102.3 ps at 2 ps, so ngspice's default truncation tolerance (trtol 7) let the 50 ps step widen the drive pulse. With trtol 1 the 50 ps and 500 ps steps give 103.1 and 102.8 ps and 70.2 and 70.1 pJ at no extra cost, and both configurations now set it for every simulation. The model then agrees within 3.3% at every corner.

## Filter: high edge at ff_hot once the drive pulse was resolved
The narrower drive pulse moved the high band edge at ff_hot from 4.86 to 5.09 GHz and the low edge at ss_cold from 3.15 to 3.21 GHz (pulse testbench, extracted core, trtol 1), a miss of the band_high row. What was tried, each in the pulse testbench with the extracted core:
- The three inductors 5.2% up: 3.14 to 4.97 GHz at the four slow and fast corners.
- The same with the output capacitor 15% up and its inductor down to match: 3.15 to 4.96 GHz.
- The inductors 5.9% up with the output capacitor 15% up: 3.13 to 4.95 GHz, but 1.199 Vpp at tt, under the 1.2 Vpp stretch row.
The kept ladder has the inductors 5.9% up and the output capacitor 7% up (27 um side): 3.13 to 4.95 GHz over the five corners and 1.20 Vpp at tt.

## Header at the minimum length not seen asleep
A header drawn at 0.15 um instead of 0.25 um was meant as the planted fault that moves the sleep power, but the sleep current at ff_hot only went from 0.0708 to 0.0731 uA (sleep testbench, extracted core). Header and footer are in series through the sleeping combiner, and VVDD sits within about 40 mV of VDD asleep, so the footer sets the current. The planted fault is the taper's output pfet at 0.15 um instead of 0.18 um, which sits between VDD and DRVG asleep and gives 14.7 uA.

## Jitter testbench: bistable latch and slow DC points
Sweeping CK at tt to find the flip-flop's switching point gave 16 crossings of wake_bar, because the master latch is bistable with CK high and the sweep flipped it. The jitter testbench holds master high, as DATA leaves it. At ff_cold every DC point of the noise runs needed gmin or source stepping, since the kit's ff model at 0 C fails plain Newton for fully-on nfet_01v8 with 5 um fingers, and the testbench took 582 s there. Holding DRVG low in the stages before its own and a coarse then fine sweep of 36 and 10 points brought it to 117 s.


## Pulse energy counted inside the supply's ring
The pulse testbench counted each pulse's supply charge to 30 ns after CK, which ends inside the 20 ns ring of the supply connection with the bypass, and left out the bypass's recharge after it. The count moves by about ±3 pJ up to 70 ns and settles by 300 ns: 75.48, 77.24, 77.60, 77.75 and 77.83 pJ at 30, 50, 100, 200 and 300 ns at tt (pulse testbench, extracted core of the first release). The window now runs to 300 ns after the edge, and the measurement fails when CK moves inside a one's sleep or energy window. It then agrees with the model's Eap within 0.3%.

## One-pulse testbench run to 300 ns
The one-pulse testbench was first run to 310 ns so that its energy, too, counted the whole ring, which took 44 s a run instead of 6 s, too long for 30 mismatch samples in CI. It runs to 40 ns and counts its energy to 35 ns after CK, so its energy_pj is a one-pulse figure that reads up to 3 pJ off, and the energy row stays on the pulse testbench.

## Delay and pattern tail on the largest sample
The delay was the time of the largest |RFOUT|, which jumped by up to 0.13 ns between two nearly equal lobes and moved the pattern check's tail window with it. Both now take the peak of the envelope (magnitude of the analytic signal). Linear interpolation between ngspice's uneven points rippled the envelope's flat top by about 0.5%, which moved its largest sample by up to 20 ps, so the peak is placed by a parabola through the top 5% of the envelope. A pattern check that looked only after the peak missed a first pulse followed by a larger one, so it now requires silence on both sides of the peak.

## Drive chain on the slope of its width cliff at ff, 1.62 V, 70 C (three attempts, closed by a new chain)
With the first release's taper, the one-pulse testbench at ff with 1.62 V and 70 C (extracted core) gave a 119 ps NANDB, DRVG 94 ps wide at 97.3% of the internal supply and 0.852 Vpp. A probe of the chain showed T3 falling for 120 ps through its 130 um nfet into the last stage's 1650 um, so DRVG was still rising when T3's strong trailing edge ended it. A NANDB 3 ps longer (the b path's MIM from 0.7 to 1.5 um) made DRVG 5 ps longer and the swing 7% higher. What was tried, each in the one-pulse testbench at the five corners and that crossing, on the extracted core with its wiring kept and the sizes changed in the netlist:
1. T3's nfet at 260 um: full height everywhere (105% at the crossing, 1.10 Vpp), but DRVG 148 ps at tt and 210 ps at ss_cold, and 96.6 pJ at tt.
2. The same with a faster b path, so that DRVG came back to about 115 ps at tt: below a NANDB of about 95 ps at the crossing the NOR and T2 peaked under 90% and the pulse died (0.005 Vpp). Two more inverters after the NOR of the first release's taper gave 79% at the crossing.
3. Two coordinate searches, about 60 evaluations, over the NOR's and the taper's widths and the b path's pfet, on energy at tt with costs on DRVG's height, DRVG's width at ss and ff and the swing's change for a NANDB 3 ps shorter at the crossing. They found no sizing with full height there under 80 pJ: the search started from the first attempt, and each step toward less energy brought the swing's change to 3 to 6% a picosecond.

A single chain carries the pulse through every stage, and its heavy stages can only pass a pulse that is long against their own edges. The drive chain is now split. The NOR and two start stages carry a wide pulse whose leading edge starts DRVG. A stop gate, a NAND of the b path's DELAY2 and CKD, and two stop stages carry the stop edge as a step. A drive NAND of T2 and STOPB makes T3, so only T3 and DRVG carry the pulse's width, and that width follows the b path. The class-C switch went from 1100 to 920 um, because the full-height drive passes 0.8 Vpp at ss_hot with less width.

## Rail bounce from the stop gate's input
The stop gate's input and the wiring that brings DELAY2 down to the driver row, with the b path's pfet widened from 3.6 to 9.5 um, raised VVDD's sag while NANDB switches to 5.05% at ff_hot (pulse testbench, extracted core), over the 5% row. The header went from 90 to 120 um and the footer from 36 to 48 um, which gave 3.80% at ff_hot and raised the rail margin there from 116 to 145 ps.

## Energy at tt against the crossing's margin (three attempts, target missed by 0.36 pJ)
The design target of 76 pJ at tt trades against the width at ff with 1.62 V and 70 C, because both follow the b path. Each attempt in the pulse testbench at tt and the one-pulse testbench's 30 mismatch samples at the crossing, extracted core:
1. The b path's pfet at 9.5 um: 74.5 pJ, but the worst sample reached only 0.816 Vpp and 97.7%.
2. At 9.0 um (sizes changed in the extracted netlist): 75.5 pJ in the one-pulse testbench's 35 ns, the worst sample 0.861 Vpp and 99.0%, and the swing moved 0.92% for each picosecond of NANDB across the samples.
3. Weaker trailing devices in the start stages (T2's nfet 20 um, T1's pfet 15 um) to save their gate charge: T2 stayed high past the stop and held the drive NAND's series node, so T3 rose late and DRVG widened to 141 ps at tt (87 pJ).

The kept pfet is 8.5 um: 76.36 pJ at tt, with 0.917 Vpp and 100.7% in the worst of the 30 samples at the crossing.

## Drawn core: series pair of the drive NAND
Drawn as two columns joined by one zigzag, as the combiner's small NAND is, the drive NAND's series node would have carried T3's whole discharge along 23 um of 0.32 um met2 buses, which a capacitance-only extraction does not show. The pair is drawn on one diffusion instead, source, middle, drain, middle, so that each finger of the lower device shares its middle node with a finger of the upper one, with the lower bar's pad brought up by a jumper left of the pair. The first draw had two DRC errors: the holding pfet's jumper came 0.105 um from the upper bar's pad under track 1 (met1.2), and DELAY2's strap came 0.24 um from NANDB's (met3.2). The jumper lands on track 2, and DELAY2 crosses to the stop gate on met4 in the gap between the two row pairs.

## Trim on the combiner's b path narrows the start path into its runt
The trim was first tried on the b path itself, by scaling the pull-down of delay1 and the pull-up of DELAY2 together, in the one-pulse testbench on the extracted core of the second release with the sizes changed in the netlist. Both ends of NANDB's pulse then moved, and NANDB also feeds the start path. At 1.5 times the nominal strength NANDB was 103 ps at tt and DRVG 89 ps at 96.6% of the internal supply, and with the pull-downs behind a switched tail (9 um and 18 um devices) a 100 ps NANDB left the NOR at 77% and DRVG at 76 ps and 88%. Switched capacitance on delay1 failed the other way (below). The trim now sits under the stop gate, as an array of switched nfets between the stop NAND's tail and VSS, so a code moves only the end of DRVG. NANDB and the start path keep their width at every code.

## delay1 precharged late after the wake
The b path's delay1 is precharged through XMP2 only once VVDD is up, and at ff with 1.62 V and 70 C VVDD settles about 180 ps before CKD rises. With XMP2 at 2 um, edge_b was within 5% of VVDD only 33 ps before edge_a rose (one-pulse testbench, extracted core), so the race trimmed the pulse: 16 fF more on delay1 gave a shorter DRVG (94 ps, 95% and 0.788 Vpp) and 32 fF lost the pulse. XMP2 is now 6 um, which settles edge_b 121 ps before edge_a at that crossing. The pulse there is no longer cut by the race, so DRVG went from 113 to 130 ps and the swing from 0.955 to 1.034 Vpp. At tt the added drain moves DRVG by 3 ps.

## Narrowest trim code at ff_hot (three attempts, unmet)
With the array under the stop gate alone, code 100 gave DRVG 70 ps at 96.2% of the internal supply at ff_hot (one-pulse testbench, extracted core with the netlist changed): STOPB fell before T3 had reached the bottom, and T3's pull-up, 352 um, ended it softly. STOPB's nfet went to 200 um and the drive NAND's STOPB pfet to 448 um, so the end was sharper, and code 100 gave 68 ps at 97.7% there. Once NANDB was fully precharged (below), the drive started later and the CI run of a2dd28c gave 64.6 ps at 96.1% at ff_hot. With STOPB's nfet at 248 um and the pfet at 560 um, code 100 gave 66.4 ps at 98.7% there (one-pulse testbench, extracted core), but the sharper drive put 1.986 V on the switch's gate at ff_cold at code 000 in the CI run of 3d0bfb0 (pulse testbench), over the specification's 1.98 V row. That row binds, so the stage is back at 200 um and 448 um, and the narrowest code's height at ff_hot stays open in signoff/pending at 96.1%. The three attempts: 352 um (95.8%), 448 um (97.7% before NANDB's fuller precharge, 96.1% after) and 560 um (98.7%, over the stress row).

## Swing at ss_hot at the ends of the trim range (three attempts, unmet)
At ss_hot the swing peaks at the nominal width, 0.874 Vpp at 170 ps, and falls on both sides: the ladder holds 0.8 Vpp only between about 0.84 and 1.21 times that width, while the trim covers 0.80 to 1.26 times it there. Each attempt in the one-pulse testbench on the extracted core, with the netlist changed:
1. The trim on the b path: runts at the narrow codes before the swing could be judged (above).
2. The array under the stop gate: 0.744 Vpp at code 011 (+26%) and 0.794 Vpp at code 100 (-19%).
3. A sharper stop (STOPB 200 um, pull-up 448 um): 0.765 and 0.784 Vpp. A class-C switch of 1100 um with a 1000 um output pfet on top gave 0.879 Vpp at code 100 but 0.754 Vpp at code 011, and 84.8 pJ at tt, over the 80 pJ row.

A longer pulse at ss_hot keeps the switch on into the ladder's ringing, so more drive does not help the wide end, and only a trim whose range shrinks at ss would. The row stays open in signoff/pending with its best figure.

## NANDB left short of VDD after the wake
With delay1 precharged faster, edge_b is up early after the wake, which turns off the 11 um edge_b pfet that used to charge NANDB, and leaves NANDB to the 1.5 um edge_a pfet. At ff with 1.62 V and 70 C NANDB was still under 90% of VDD when edge_a rose (`make crossings`, pulse testbench, extracted core), so the pulse testbench could not find NANDB's fall for its rail bounce and failed. The edge_a pfet is now 4 um, and the pulse testbench there gives 1.00 Vpp and 3.81% rail bounce. A NANDB that starts its fall from VDD crosses half of it later, so DRVG started 3 ps later at tt and 9 ps later at ss_hot and at that crossing, and came out narrower by as much. The trim's array went to 0.95 of its widths, which gives DRVG 114.4 ps at tt again (one-pulse testbench at code 000, extracted core).

## Jitter testbench's bias search at tt and ff_cold
In the CI run of a2dd28c the jitter testbench stopped at tt: after the search for the input buffer's switching point, its output sat at 0.9218 V against 0.9000 V, over the 1% tolerance. The lvt buffer's gain turns the fine pass's 10 mV input steps into about 20 mV at its output. A third pass with steps ten times finer gave 0.32 ps at tt (`signoff sim` of 3d0bfb0). In the CI run of 269ef08 the search then stopped at ff_cold, because the output crossed its level three times inside the finest sweep. This is not fixed yet, so the jitter stretch row has no figure in that run.

## Capacitively coupled kick for the inverted pulse
The first candidate for the second drive point kept the class-C stack on DRAIN and, for POL high, drove a MIM capacitor into DRAIN from path B's drive NAND, whose falling edge was to pull charge of the opposite sign into the tank. On the polarity block testbench (schematic with the drawn core's wire loads) the kick peaked at 0.31 Vpp at tt with 1.95 pF, and a larger capacitor gave no more, because the capacitor adds to the drain node as much as it couples: one 1.8 V edge through a few picofarads moves about 3.5 pC, against the 27 pC that the stack pulls through the tank. The capacitor also cost the POL-low pulse its margin (0.60 Vpp at ss_hot) and put 2.38 V across the kick stage at ff_cold, with the pulse's high edge above 5 GHz at every corner. The correlation of the two pulses was -0.91 to -0.96, so only the amplitude failed. The design uses a second class-C stack on a centre-tapped transformer instead.

## NANDB slowed by the second start NOR
Path B's start NOR puts another 45 um of gate on NANDB, which then fell 12 ps later after CKD at tt, and with the stop path unchanged DRVG narrowed from 98 to 86 ps and the swing fell by about 10% (polarity block testbench, schematic). XMSAP, the first stop stage's pfet, went from 50 to 30 um, which delays the stop by as much and gives DRVG 98.5 ps again.

## Path enables late at ss_cold
The polarity flip-flop's enables first came from 1 um inverters, and at ss_cold CKD rose 0.54 ns after CK while SELB was still at 1.44 V (89% of VDD), so the clock gate of the enabled path would have switched with a weak stack (pm_tran testbench, schematic). The slave's transmission gate is now 2 um and the enable inverters 3 and 8 um, which settle SELB to 95% 278 ps before CKD there.

## DELAY2's wiring to both stop gates
In the first drawing of the two-path core, DELAY2 runs about 145 um on metal 4 to the two stop gates and carries 28 fF of wiring besides their gates, and only XMP3, an 8.5 um pfet, pulls it up. The extracted core then gave DRVG 138 ps at tt and 214 ps at ss_cold, against 100 and 151 ps in the schematic, 88 pJ at tt and a low band edge of 3.08 GHz at ss_cold (one-pulse testbench). With the wiring removed from the extracted netlist DRVG fell to 72 ps, which placed the cause. XMP3 is now 14.5 um, drawn in four fingers, for 108 ps at tt and 165 ps at ss_cold.

## Rail bounce at ff_hot with the second NOR
With XMP3 at 14.5 um and NANDB driving two start NORs, VVDD sagged 5.04% of VDD at ff_hot while NANDB switched (pulse testbench 5.03%, extracted core), over the 5% row. The header went from 120 to 140 um, which gives 4.39% in the one-pulse testbench there.

## Trim range after the faster DELAY2
With the faster DELAY2 the stop gate's tail array sets a smaller share of the width, and the trim's range at tt fell to +28.6% and -19.0% (CI run of f8c6f9c), under the rows of +30% and -20%. The positive legs went up by 7% and the negative by 15%, with the base 0.135 um narrower so that code 000 keeps its width, for +32.2% and -21.0% at tt (trim testbench, extracted core). The wider range lowers the swing at the ends of the range at ss_hot (0.706 Vpp at code 100), a row that was already open.

## Pattern reference aligned by its envelope
The pattern testbench's first reference was a copy of the ladder kicked by an 80 ps current sink, placed against each pulse by the peaks of their envelopes. On the schematic at tt every one failed, at -0.88 against its own polarity's reference: the sink's pulse and the stack's differ in shape, the envelope peaks came about a carrier half-period apart, and the search within 60 ps then found the wrong lobe. The reference is now a copy of path A's stack on a copy of the ladder, driven by a 110 ps gate pulse, and it is placed by the centre of the macro's drive (DRVGA plus DRVGB) against the centre of its own gate pulse. Every one of the 33 then matched at 0.9997 or better at tt (pattern testbench, extracted core).

## Tie cuts too close after XMP3 grew
Drawing XMP3 in four fingers lengthened the combiner's substrate and n-well ties, which abut path B's at the centre line, and the two strips' centred cuts came 0.17 um apart there, under the 0.19 um mcon spacing (Magic DRC). The combiner's ties now start their cuts 0.2 um in from that seam.

## Finger merge with nf
The finger merge first wrote each group of fingers as one device with nf and the summed width, and the macro's figures came from that netlist. The kit's model gives such a device other capacitances than the same fingers drawn apart: against the class-C switch's 92 separate fingers at tt, with VGS = VDS = 1.8 V at 1 GHz, the nf device had 0.39 of their drain-to-gate capacitance and 1.41 times their drain capacitance, and against the cascode's 430 fingers 1.51 times the drain capacitance on and 0.88 of the gate capacitance off (the finger merge's test). The drain tank and the drive chain thus saw other loads than the layout gives, and the band read about 0.4 GHz wider than the drawn core's: 3.277 to 4.810 GHz at tt with POL low in the CI run of 6cecc5c, against 3.322 to 4.454 GHz (the worse of the two polarities) on the new merge (pulse testbench at tt, extracted core, without mismatch). The merge's test had checked only that widths and areas were summed, and no run had compared the merged netlist with Magic's. The merge now writes one finger with m equal to the count and the mean junction areas, which simulates as the separate fingers. m alone would leave the kit's mismatch at that of one finger, since the model scales it by 1/sqrt(l w mult); over 16 seeds the switch's current spread 0.078 against 0.006 for the fingers, so the merge writes mult equal to the count as well, and the test checks both.

## Pattern's ones ring past the silence level on the drawn fingers
With the fingers merged as drawn, the pattern testbench at tt counted 32 of its 33 ones as errors: 2 ns after each envelope's peak, where a one's period must be silent, the pulse's own ring-down still showed 0.078 to 0.084 Vpp at RFOUT, against the 0.08 Vpp silence level. Every one had a single pulse of the right polarity and every zero was silent. The drain tank and the drive chain see other capacitances than the nf netlist gave them, and the band that the ladder was tuned to on that netlist narrowed to 3.32 to 4.45 GHz at tt (pulse testbench), from 3.28 to 4.81 GHz, so the pulse rings longer. The CI run of 52391a8 counted 32, 0, 0, 33 and 33 such errors at tt, ss_cold, ss_hot, ff_hot and ff_cold, with ring-downs up to 0.124 Vpp at ff_hot and 0.159 Vpp at ff_cold, where the band is 0.97 and 0.81 GHz wide. The pattern's function rows stand in signoff/pending until the ladder is retuned to the drawn core.
