.subckt inductor_q12 A B l=1n
L1 A MID {l}
R1 MID B {2*3.14159265*4.0e9*l/12}
.ends inductor_q12

.subckt filter DRAIN FOUT RFOUT VDD VSS

* drain resonator
XL1 VDD DRAIN inductor_q12 l=0.208n
XCD DRAIN VSS sky130_fd_pr__cap_mim_m3_1 w=63 l=63 mf=1

* series resonator, with C1 in the driver
XL2 FOUT RFOUT inductor_q12 l=10.95n

* output resonator
XL3 RFOUT VSS inductor_q12 l=1.041n
XC3 RFOUT VSS sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4 mf=1

.ends filter
