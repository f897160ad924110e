.include transformer.sp

.subckt inductor_q12 A B l=1n
L1 A MID {l}
R1 MID B {2*3.14159265*4.0e9*l/12}
.ends inductor_q12

.subckt filter DRAIN DRAINB RFOUT VDD VSS k=0.75 kp=0.5625

* centre-tapped drain transformer
* Each drain carries its own stack's 3.1 pF and 1.4 pF of wiring at tt, and the idle half resonates
* with the firing one through the primary, so both drains take the same trim capacitor. The values
* below were tuned on the polarity testbench for equal band margins at ss_hot and ff_hot.
XT DRAIN DRAINB SEC VDD VSS transformer lp=0.185n ls=0.320n k={k} kp={kp}
XCD DRAIN VSS sky130_fd_pr__cap_mim_m3_1 w=11.75 l=11.75 mf=1 $ 0.28 pF, the stacks bring the rest
XCDB DRAINB VSS sky130_fd_pr__cap_mim_m3_1 w=11.75 l=11.75 mf=1 $ as XCD
XCS SEC VSS sky130_fd_pr__cap_mim_m3_1 w=15.02 l=15.02 mf=1 $ 0.46 pF, tunes the secondary's own inductance

* series resonator, C1 moved here from the core
XC1 SEC FOUT sky130_fd_pr__cap_mim_m3_1 w=8.44 l=8.44 mf=1 $ 0.145 pF
XL2 FOUT RFOUT inductor_q12 l=10.10n $ resonates C1 near 4.1 GHz

* output resonator
XL3 RFOUT VSS inductor_q12 l=1.273n $ resonates C3 near 4.0 GHz
XC3 RFOUT VSS sky130_fd_pr__cap_mim_m3_1 w=24.88 l=24.88 mf=1 $ 1.26 pF output shunt

.ends filter
