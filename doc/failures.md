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
