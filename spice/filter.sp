.subckt inductor_q12 A B l=1n
L1 A MID {l}
R1 MID B {2*3.14159265*4.0e9*l/12}
.ends inductor_q12

.subckt filter DRAIN FOUT RFOUT VDD VSS

* drain resonator
* The core brings 3.43 pF of device capacitance to DRAIN at tt (filter testbench, drain_cap_pf),
* most of it the cascode's drain junction, and its extraction adds 1.4 pF of wiring, 1.0 pF of it
* to MID. XCD is the ladder's shunt less both, trimmed so the low edge holds 3.1 GHz at ss_cold.
XL1 VDD DRAIN inductor_q12 l=0.208n $ bessel ladder near 4.0 GHz for a current-source input
XCD DRAIN VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31 mf=1 $ 1.9 pF, the drawn core adds 1.4 pF of wiring to drain, band 3.11 to 4.84 GHz over the corners in the pulse bench

* series resonator, with C1 in the core
XL2 FOUT RFOUT inductor_q12 l=10.95n $ resonates C1 (0.127 pF) near 4.2 GHz

* output resonator
XL3 RFOUT VSS inductor_q12 l=1.041n $ resonates C3 near 4.2 GHz
XC3 RFOUT VSS sky130_fd_pr__cap_mim_m3_1 w=26.1 l=26.1 mf=1 $ 1.36 pF output shunt of the ladder

.ends filter
