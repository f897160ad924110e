Design review
=============

The plan was reviewed before design, and a second set of cases was worked through it later. Each row gives the failing case, its severity, the fix, the run that covers it and the figure that run gives at tt. The figures of DR1 to DR7 and the four rows after them come from the first-cut schematic, in `signoff sim signoff/mamut_edge.toml BENCH --corner CORNER` runs of the pulse, pattern, sleep and filter testbenches. The rows from DR8 on were added after the first cut, and the figures of DR8 to DR20 come from the second release's netlists with the drawn core extracted (CI on commit 35b0193), with ngspice's truncation tolerance at 1 as in every simulation since the model was added. The rows after DR20 that concern the trim, and the four marked Review of the trim (worked through the built trim by a reviewer who had no part in it), give the runs they name. The rows marked Change keep the figures of the run they name, or of the first release's CI run on commit 1ab459b. The rows that concern the polarity, and the five marked Review of the polarity (worked through the chosen candidate by a reviewer who had no part in it and got the specification, the plan and the candidate's figures and netlists), give the runs they name; the polarity block testbench was a first-cut deck of the candidates that is not kept in the repository. The model's agreement and the jitter are model figures. A figure that misses its limit is marked missed.

.. list-table::
   :header-rows: 1

   * - case
     - severity
     - fix
     - covered by
     - figure at tt
   * - DR1: the driver was sized for a third of the drain charge that 0.8 Vpp needs through the lossy ladder
     - serious
     - drain charge sized at ss_cold after the ladder's loss, an 800 um class-C device under an 800 um cascode
     - filter bench, pulse.vpp at every corner
     - loss 9.52 dB at 4 GHz, -10 dB edges 3.30 and 4.66 GHz (filter), 0.651 Vpp (pulse, missed)
   * - DR2: the filter's 0.7 ns group delay pushed ss_cold past 2 ns
     - serious
     - filter budgeted at 0.75 ns, A edge near the start of the combiner string
     - pulse.delay_ns at ss_cold
     - 2.04 ns (pulse, missed), filter group delay 0.642 ns
   * - DR3: the rail margin closed at 100 ps at tt and shrank at the fast corners
     - serious
     - the wait starts at PM, fast switches, a fixed MIM part in the wait
     - pulse.rail_margin_ps at every corner
     - 436 ps (pulse)
   * - DR4: the NAND's load bounced the virtual rails during the pulse
     - serious
     - the NAND drives only the small NOR at the head of an always-on taper
     - project row rail_bounce (pulse.rail_bounce_pct at most 5%)
     - 1.16% (pulse)
   * - DR5: a sleep pull-up on NANDB fed VVDD and fired DRVG early at wake
     - serious
     - no pull-up; DRVG comes from a NOR of NANDB and not-CKD
     - project row gated_drive (pulse.drvg_early_pct at most 10%)
     - 0.0006% (pulse), 0 errors (pattern)
   * - DR6: band edges failed at the corners with current drive, inductor loss and the MIM edge term
     - serious
     - ladder synthesised for a current-source input with lossy inductors, large shunt capacitor at DRAIN
     - filter bench, pulse band figures at every corner
     - 3.05 to 4.57 GHz (pulse, low edge missed)
   * - DR7: the rail-margin figure was undefined when a rail never left its band
     - serious for CI
     - settling falls back to PM's crossing when neither rail left its band
     - tests/test_measure.py (rail that never leaves its band, missing CKD edge)
     - the tests pass
   * - The drain rings about 1 V above VDD, beyond the thin-oxide rating, with no limit
     - serious
     - cascode nfet_01v8 with its gate at VDD above the switching device
     - project row device_stress (pulse.stress_peak_v at most 1.98 V)
     - 2.00 V (pulse, missed)
   * - The pattern testbench accepted two pulses for a single one
     - serious
     - a one's period is also an error if RFOUT exceeds 0.08 Vpp from 2 ns after the first peak to the next clock edge
     - pattern.errors, tests/test_measure.py (second pulse)
     - 0 errors (pattern)
   * - The mismatch row measured the driver's gate pulse, not the combiner's output
     - serious
     - width.width_ps is NANDB's low pulse between its VDD/2 crossings, a sample with no full pulse fails, DRVG's width is a separate figure
     - width bench, tests/test_measure.py
     - NANDB 567 ps, DRVG 820 ps (pulse)
   * - VDD had no decoupling and no stated supply impedance
     - serious
     - MIM decoupling beside the predriver and L1's return, every whole-macro testbench feeds VDD through 1 nH and 0.2 ohm
     - pulse, pattern, sleep and width testbenches
     - rail bounce 1.16%, drain peak 2.75 V (pulse)
   * - DR8: the drive pulse was eight times too long (NANDB 567 ps, DRVG 820 ps at tt)
     - serious
     - B path of one LVT stage falling into a MIM on VGND, short A path to NANDB's falling edge, a four-stage taper sized with it
     - pulse.drvg_width_ps and pulse.nandb_width_ps at every corner, pulse.energy_pj at tt
     - DRVG 117 ps (160, 167, 89 and 90 ps at ss_cold, ss_hot, ff_hot, ff_cold), 76.4 pJ (pulse, extracted core); 111 ps at tt and 155 ps at ss_cold and ss_hot in the core testbench
   * - DR9: always-on pfets leaked at the minimum length, 7.49 uA asleep at ff_hot
     - serious
     - every always-on pfet that is off asleep at 0.18 um or longer; the header at 0.25 um, the NOR's CKB pfet and the wide taper pfets at 0.18 um because 0.25 um lost the pulse at 1.62 V
     - sleep.current_ua at ff_hot
     - 0.093 uA at ff_hot (sleep, extracted core)
   * - DR10: the internal supply rang from 1.35 to 2.5 V
     - serious
     - 283 pF of thin-oxide MOS bypass with 126 pF damped behind 0.4 ohm, in its own cell at L1's supply end
     - project rows supply_dip and supply_overshoot at every corner
     - dip 5.68%, overshoot 3.96% (at most 5.93% and 4.07% over the corners, pulse, extracted core)
   * - DR11: the wait did not track the header (rail margin 739 ps at ss_cold, 287 ps at ff_hot)
     - serious
     - a res_high_po resistor discharging a MIM capacitor in parallel with the PM path, sensed near an nfet's threshold
     - pulse.rail_margin_ps at every corner
     - 211 ps (145 to 280 ps over the corners, pulse, extracted core)
   * - DR12: the worst corners for swing and stress were outside CI
     - serious
     - ss_hot and ff_cold are locked corners
     - every row at all five corners
     - swing 0.865 Vpp at ss_hot, cascode 4.29 V at ff_cold (pulse, extracted core)
   * - DR13: the output still rang 2 ns after its peak at ss_hot
     - serious
     - the short drive of DR8
     - pattern.errors at ss_hot
     - 0 errors at all five corners on the nf-merged core; on the drawn fingers 32, 0, 0, 33 and 33 (pattern, CI run of 52391a8), open in signoff/pending
   * - DR14: the delay budget at ss_cold did not close
     - serious
     - wake latch set directly by CK, footer turned on before the header, short A path
     - pulse.delay_ns at ss_cold
     - 1.39 ns, 1.70 ns at ss_cold against the 1.8 ns target, both to the envelope's peak (pulse, extracted core)
   * - DR15: the class-C device was overstressed, 2.33 V at ff_cold
     - serious
     - thick-oxide nfet_g5v0d10v5 cascode with its gate at VDD over the thin-oxide switch
     - project rows device_stress (thin switch at most 1.98 V) and cascode_stress (at most 5.0 V)
     - switch 1.80 V, cascode 3.64 V (at most 1.96 V and 4.29 V at ff_cold, pulse, extracted core)
   * - Change: the wait has no replica of the header, since every replica or detector in series with the RC spread 2.0 to 2.3 times over the corners
     - moderate
     - the rails settle within 42 to 89 ps over the corners, and the RC wait alone holds the margin
     - pulse.rail_margin_ps at every corner
     - 119 ps at ff_hot, under the 150 ps target but over the 100 ps limit (pulse, extracted core)
   * - Change: the ladder keeps the first cut's 1.3 GHz band, scaled 4.9% up in frequency, because a 1.0 GHz band that held 150 MHz at each edge cost 35 to 40% of the swing
     - moderate
     - band edges with equal margins over the corners
     - pulse band figures at every corner
     - superseded by the retuned ladder below
   * - Change: the core is drawn, and its wiring adds 1.4 pF to DRAIN (1.0 pF to MID) and a third to the B path's small nodes, which moved the low band edge to 3.00 GHz at ss_cold and the energy to 85 to 92 pJ at tt
     - serious
     - drain MIM cut from 42.2 to 31 um, drive chain resized on the extracted core (NOR pfet 40 um, taper pfets that are off asleep at 0.18 um, trailing edges of T1 to T4 widened), class-C switch 1100 um
     - every whole-macro testbench on the extracted core, core testbench, doc/failures.md
     - 3.30 to 4.74 GHz, 75.5 pJ, 1.29 Vpp (pulse, extracted core)
   * - Change: Magic extracts a device a finger, and the pulse testbench took 9.5 minutes at tt
     - moderate for CI
     - layout/merge.py joins parallel fingers into one device with m and mult, which simulates as the drawn fingers (an nf device did not), and keeps every wiring capacitor; signoff matches that netlist to the schematic
     - tests/test_merge.py (capacitances and mismatch against the separate fingers), the macro's configuration (extracted)
     - about a minute for the pulse testbench at tt, 10 min 18 s for all of CI
   * - Change: ngspice's default truncation tolerance (trtol 7) let the pulse testbench's 50 ps step widen the drive pulse from 103 to 119 ps at tt, which read the energy 10% and the swing 5% high and hid a high band edge of 5.09 GHz at ff_hot
     - serious
     - trtol 1 for every simulation of both configurations, ladder retuned (next row)
     - the model testbench's core run against the pulse testbench, doc/failures.md
     - DRVG 104 ps and 70.2 pJ at tt at trtol 1, against 103.1 ps and 70.2 pJ for the core run at 50 ps and 102.3 ps at 2 ps
   * - Change: the ladder's inductors are 5.9% up and its output capacitor 7% up, to hold the resolved pulse's band over the corners
     - serious
     - band edges with about 1% to spare at ss_cold and ff_hot
     - pulse band figures at every corner
     - 3.30 to 4.74 GHz, 3.13 GHz at ss_cold and 4.85 GHz at ff_hot (pulse, extracted core, after the combiner change below)
   * - Change: the model's core run is woken by the power manager on the macro's own supply connection, with the power manager's current metered out, and covers 200 ns after CK, so the tail of the supply current after that is not in Eap
     - moderate
     - the model is checked against three 100 kb/s periods of the whole macro at every corner
     - model_agreement at every corner
     - 0.31% (at most 2.39% at ff_hot, model testbench, extracted core)
   * - Change: the planted fault that moves P_sleep is the taper's output pfet at 0.15 um, since a header at 0.15 um leaks through the footer only (0.0731 against 0.0708 uA at ff_hot)
     - moderate for CI
     - fault tests/faults/taper_min_length.patch, caught by sleep_current
     - signoff's faults check
     - 14.7 uA at ff_hot with the fault (sleep, extracted core)
   * - Change: jitter is a model estimate, each stage's .noise at its switching point over its edge's slope, added in power
     - moderate
     - the wait's ramp biased by a current so that its resistor's noise is counted, the cascode held so that the kit's thermal noise of a fully-on nfet_g5v0d10v5 stays out
     - jitter testbench at every corner (stretch row)
     - 0.313 ps rms at tt, at most 0.478 ps at ss_hot (jitter, model estimate from .noise)
   * - Change: at ff with 1.62 V, 70 C and cap low the taper lost the drive pulse (0.082 Vpp), so the combiner's edge_a pfet is 16 um, its delay2 pfet 3.6 um and its NAND pfets 1.5 and 11 um, which lengthen NANDB more at ff than at ss
     - serious
     - the NAND's pfets trim NANDB where the taper could not without widening DRVG at ss_cold; energy at tt rises from 70.2 to 75.5 pJ
     - make crossings (outside CI), pulse testbench at every corner, core testbench
     - 0.851 Vpp at the crossing; thin switch 1.96 V at ff_cold, DRVG 163 ps at ss_cold in the core testbench (pulse and core testbenches, extracted core)
   * - DR16: the 1.90 V stress target cannot hold across gate and source together with full height at 1.98 V, where 97% of the supply is 1.92 V
     - serious
     - the 1.90 V target applies to drain to source and drain to gate, printed as their own figures; gate to source is DRVG, bounded by the internal supply, under the 1.98 V row
     - one_pulse.switch_ds_v and one_pulse.switch_dg_v at every corner (stretch rows, the design target), device_stress (1.98 V) on the pulse testbench
     - drain to source 1.58 V, drain to gate 1.61 V (at most 1.79 and 1.81 V at ff_hot, one-pulse), all three terminals 1.80 V (1.96 V at ff_cold, pulse, extracted core)
   * - DR17: trim codes that narrow the pulse by 10% steps fall below the taper's width cliff, and a testbench that prints only widths passes a runt
     - serious
     - the split drive chain has no stage that carries a pulse narrower than T3's, the trim moves only the end of DRVG (below), and its narrowing steps are 5% down to -20%, each code held to full height and 0.8 Vpp
     - drive_height at every corner, drive_height_fast_low and swing_fast_low over 30 samples, and the trim testbench's lowest DRVG peak, lowest swing and narrowest width over the eight codes at every corner
     - DRVG 103.8% of the internal supply (100.7% at ff_hot), 100.7 to 102.6% over the 30 samples at ff with 1.62 V and 70 C (one-pulse, extracted core)
   * - DR18: a 2% band margin at both edges is already taken by the MIM corner, about 6% from cap low to cap high
     - serious
     - no band target beyond the margin of the first release; the trim is the lever for centring the band on a die
     - band rows at every corner
     - 3.30 to 4.76 GHz; 3.14 GHz at ss_hot and 4.85 GHz at ff_hot; 4.94 GHz at ff with 1.62 V and 70 C (pulse and one-pulse, extracted core)
   * - DR19: the extraction is capacitance only, so the drain tank's loop inductance through the straps and the bypass is left out
     - serious
     - the top layout script is to estimate the loop's inductance from its geometry and put it in series with L1; the rest of the macro is not drawn yet, so the estimate and its row are open
     - not covered yet; comes with the drawn macro
     - none
   * - DR20: 30 mismatch samples of the 3.5 us pulse testbench and the later modes' runs push CI past 30 minutes
     - moderate
     - the mismatch rows at the fast low-supply crossing run on a 40 ns one-pulse testbench at a 5 ps step, about 6 s a sample
     - the wall time of bash .ci/run on a fresh clone
     - 13 min 9 s on 8 cores for all of CI
   * - Change: at ff with 1.62 V and 70 C the single taper passed the combiner's pulse only above its width cliff (DRVG 94 ps at 97.3% of the internal supply, 0.852 Vpp), so mismatch in the combiner decided the swing row
     - serious
     - the drive chain is split into a start path (NOR, two stages) and a stop path (a NAND of DELAY2 and CKD, two stages) that meet in a drive NAND at T3, the class-C switch cut from 1100 to 920 um, the core drawn again
     - swing_fast_low and drive_height_fast_low over 30 samples, drive_height at every corner, make crossings, doc/failures.md
     - 0.917 to 0.976 Vpp and 100.7 to 102.6% over the 30 samples, the swing moving 0.37% for each picosecond of NANDB (one-pulse, extracted core)
   * - Change: the stop NAND's input on DELAY2 and the stronger B-path pfet raised VVDD's sag to 5.05% at ff_hot
     - serious
     - header from 90 to 120 um and footer from 36 to 48 um
     - rail_bounce and rail_settling at every corner
     - 3.52% (at most 3.80% at ff_hot), rail margin 145 ps at ff_hot (pulse, extracted core)
   * - Change: the pulse testbench counted energy to 30 ns after CK, inside the supply's ring with the bypass, 2.3 pJ under the whole pulse's charge
     - moderate
     - energy counted to 300 ns after CK, and the measurement fails when CK moves inside a one's window
     - energy at tt against the model's Eap, tests/test_measure.py
     - 76.36 pJ against the model's 76.23 pJ (pulse and model testbenches, extracted core)
   * - Change: the delay was taken at the largest sample of RFOUT, which jumped by up to 0.13 ns between two nearly equal lobes
     - moderate
     - the delay and the pattern check's tail window come from the peak of the envelope, the magnitude of the analytic signal
     - delay at every corner, tests/test_measure.py (two equal lobes, garbled input)
     - 1.39 ns (pulse, extracted core)
   * - Change: a trim on the combiner's b path also narrows NANDB, which feeds the start path, and at 1.5 times the b path's strength NANDB was 103 ps at tt and DRVG 89 ps at 96.6%; with a switched tail under the b path a 100 ps NANDB left the NOR at 77% and DRVG at 76 ps and 88%; switched MIM on delay1 lost the pulse at ff with 1.62 V and 70 C
     - serious
     - the trim is an array of nfet_01v8 legs (L 0.2 um) between the stop NAND's tail and VSS, one always on and seven switched by a static thermometer decode of TRIM on VDD and VSS, so a code moves only the end of DRVG and NANDB keeps its width
     - the trim testbench at every corner, make crossings, the failure notes
     - DRVG 89.7 to 150.5 ps over the eight codes (-21.6% to +31.6%), lowest peak 100.9%, lowest swing 1.011 Vpp (trim, extracted core, CI run of a2dd28c)
   * - Change: delay1 was precharged through a 2 um pfet only once VVDD was up, and at ff with 1.62 V and 70 C edge_b settled 33 ps before edge_a rose, so the wake's race trimmed the pulse and 32 fF more on delay1 lost it
     - serious
     - the delay1 pfet at 6 um, and NANDB's edge_a pfet at 4 um, since edge_b is now up early and its pfet no longer charges NANDB
     - make crossings (pulse and one-pulse testbenches at ff with 1.62 V and 70 C), the failure notes
     - edge_b settled 121 ps before edge_a at that crossing (one-pulse, extracted core with the netlist changed); 1.00 Vpp and 3.81% rail bounce in the pulse testbench there (make crossings)
   * - Change: the narrowest trim code gave DRVG 70 ps at 96.2% of the internal supply at ff_hot, because STOPB fell before T3 had reached the bottom and T3's 352 um pull-up ended it softly
     - serious
     - STOPB's nfet from 152 to 200 um and the drive NAND's STOPB pfet from 352 to 448 um, for a sharper end
     - trim_drive_height at every corner
     - 96.1% at 64.6 ps at ff_hot (trim, CI run of a2dd28c, missed, pending); 248 and 560 um gave 98.7% but 1.986 V across the switch at ff_cold
   * - Change: at ss_hot the ladder passes 0.8 Vpp only between about 0.84 and 1.21 times the nominal width, narrower than the trim's range there
     - serious
     - none found in three attempts (the failure notes); the row stays open in signoff/pending
     - trim_swing at every corner
     - 0.758 Vpp at code 100 and 0.771 Vpp at code 011 at ss_hot (trim, CI run of a2dd28c, missed, pending); 1.011 Vpp at tt
   * - Review of the trim: TRIM's setup was held to 1 ns, but the decode's stacked minimum pfets charge the negative codes' leg gates slowly, and at ss_cold a change from 011 to 100 1 ns before CK gave a DRVG 2.7% wide; the testbench's limit was also its largest offset, so it could only fail with an error
     - serious
     - the testbench tries 3, 2, 1.5, 1, 0.5 and 0 ns before CK and its row is 3 ns; the datasheet states a 3 ns setup and no change of TRIM from CK until the macro is asleep again; changes after CK are not run
     - trim_setup at every corner
     - 1.0 ns at tt, 2.0 ns at ss_cold (trim_setup, CI run of a2dd28c)
   * - Review of the trim: the wide codes put 1.983 V on the switch's gate at ff_cold (one-pulse, code 011), and no testbench looked at DRVG's own peak at other codes
     - moderate
     - the one-pulse testbench prints DRVG's peak over VSS, and the trim testbench the highest voltage across any two terminals of the switch over the eight codes, as a design target; the specification's row binds at code 000 on the pulse testbench
     - trim_switch_stress (stretch) and device_stress at every corner
     - 1.838 V at tt; 1.984 V at ff_cold at code 011 (trim, CI run of a2dd28c, design target missed)
   * - Review of the trim: the codes away from 000 cross the specification's limits, Eap 81.6 to 93.0 pJ at codes 001 to 011 at tt (model) and a low band edge of 3.095 GHz at code 011 at ss_cold, and the datasheet showed none of it
     - moderate
     - the specification's rows bind at code 000; the datasheet gives each code's width, swing, band and energy and, for each corner, the code that centres the band
     - the trim testbench's record and the model testbench at every corner
     - 77.2 pJ at code 000 and 94.2 pJ at code 011 in the one-pulse count (trim, CI run of a2dd28c)
   * - Review of the trim: the sleep current at each code was not run, while the plan says that no code raises it
     - minor
     - make crossings runs the sleep testbench at every code at ff_hot and records it; the decode's leakage differs by code
     - make crossings, the crossing table
     - 93.5 to 95.5 nA over the codes at ff_hot (make crossings)
   * - Change: the inverted pulse needs a drive of the opposite sense, and a capacitively coupled kick into DRAIN from path B's drive NAND reached 0.31 Vpp at tt with 1.95 pF, no more with a larger capacitor, and cost the POL-low pulse 0.60 Vpp at ss_hot
     - serious
     - a second class-C stack on DRAINB, the two drains on the ends of a centre-tapped transformer (Q 12 windings, each half coupled to the secondary at k = 0.75, the halves at 0.5625) whose secondary feeds the ladder; each path enabled by SELA or SELB from the power manager's POL flip-flop
     - the pulse testbench's rows in both polarities, pol_correlation at every corner, the failure notes
     - kick: 0.31 Vpp, correlation -0.96; transformer: 0.99 Vpp, 3.30 to 4.83 GHz, correlation -1.000 (polarity block testbench, schematic with estimated wire loads, at tt)
   * - Review of the polarity: at ff with 1.62 V and 70 C the transformer gave 0.769 Vpp against 0.959 Vpp for the single stack in the same block testbench, under the 0.8 Vpp row
     - serious
     - the whole macro with the drawn core is the judge; DELAY2's wiring to both stop gates then widened DRVG to 138 ps at tt, and XMP3 went from 8.5 to 14.5 um for 108 ps, which keeps the swing there at 0.867 Vpp
     - the one-pulse row at ff with 1.62 V and 70 C over 30 mismatch samples
     - 0.850 to 0.877 Vpp over the 30 samples (one-pulse, CI run of 6cecc5c)
   * - Review of the polarity: the power manager's new ports were not wired through the top, so no whole-macro testbench could run, and the pulse and pattern testbenches had no POL
     - serious
     - POL reaches the power manager and SELA, SELB the core; the pulse testbench sends its first one with POL low and its second with POL high, the pattern testbench drives POL from a PRBS7 stream, and every testbench ties POL or drives it
     - every whole-macro testbench
     - no pattern error at any corner, correlation -0.9934 or lower (CI run of 6cecc5c)
   * - Review of the polarity: the block testbench tuned the ladder for equal margins, but it reads the band about 190 MHz higher than the whole macro, so the low edge at ss_cold would fall to about 3.04 GHz
     - moderate
     - the ladder's margins are judged on the whole macro with the extracted core
     - band_low at every corner
     - 3.128 GHz at ss_cold and 3.127 GHz at ss_hot (pulse, CI run of 6cecc5c)
   * - Review of the polarity: the idle stack's thin switch sees 1.92 V from drain to source at ff_cold, because the idle drain rises to 3.1 V and couples into MID through the 1.0 pF of wiring between them
     - moderate
     - the pulse testbench's stress figure takes both stacks' terminals, so the 1.98 V row binds on the idle stack too; the 1.90 V design target is missed there
     - device_stress at every corner
     - 1.963 V at ff_cold over both stacks (pulse, CI run of 6cecc5c); the idle stack's own 1.92 V drain to source comes from the block testbench
   * - Review of the polarity: the figures quoted for the candidate at tt did not come from the committed netlists
     - minor
     - every figure now names its run
     - none
     - none
