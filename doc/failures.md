# Design failures

Each entry gives what failed, its cause and the fix.

## Measurement tests with wrong expectations
Two rail-margin tests expected 410 ps and 210 ps where the synthetic rail reaches 95% of VDD 80 ps after its ramp's midpoint, not 100 ps. The expectations were recomputed from the ramp (420 ps and 220 ps); the measurement was right.

## Pattern source in ngspice
ngspice rejected a PAT() pattern source on a voltage source ("unknown parameter (pat)"). The DATA source of the pattern testbench is a PWL written by `python3 -m benches.pattern_source` from the pattern's hex value.
