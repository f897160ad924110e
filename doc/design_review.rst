Design review
=============

The plan was reviewed before design, and a second set of cases was worked through it later. Each row gives the failing case, its severity, the fix, the run that covers it and the figure that run gives at tt. The figures come from the schematic, in `signoff sim signoff/mamut_edge.toml BENCH --corner tt` runs of the pulse, pattern and filter testbenches on the first-cut netlists. A figure that misses its limit is marked missed, and that row stands in signoff/pending.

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
