.subckt inductor_q12 A B l=1n
L1 A MID {l}
R1 MID B {2*3.14159265*4.0e9*l/12}
.ends inductor_q12

.subckt filter DRAIN FOUT RFOUT VDD VSS

* drain resonator
* The core brings 3.43 pF of device capacitance to DRAIN at tt (filter testbench, drain_cap_pf),
* most of it the cascode's drain junction, and its extraction adds 1.4 pF of wiring, 1.0 pF of it
* to MID. XCD is the ladder's shunt less both. The inductors are scaled together so that the
* band sits between the slow corners' low edge and the fast corners' high edge.
XL1 VDD DRAIN inductor_q12 l=0.2203n $ bessel ladder near 4.1 GHz for a current-source input
XCD DRAIN VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31 mf=1 $ 1.9 pF, the drawn core adds 1.4 pF of wiring to drain, band 3.13 to 4.95 GHz over the corners in the pulse bench

* series resonator, with C1 in the core
XL2 FOUT RFOUT inductor_q12 l=11.60n $ resonates C1 (0.127 pF) near 4.1 GHz

* output resonator
XL3 RFOUT VSS inductor_q12 l=1.031n $ resonates C3 near 4.1 GHz
XC3 RFOUT VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 mf=1 $ 1.46 pF output shunt, 7% above the prototype's for a narrower spread of the edges over the corners

.ends filter
