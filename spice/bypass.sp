.subckt bypass VDD VSS

* undamped bank at the supply end of L1
XMC1 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=1000 nf=200 ad=145 as=146.45 pd=1058 ps=1068.58 $ 8.09 pF a row at ss_hot, 35 rows = 1.5 x 30 pC / (0.1 x 1.62 V)
XMC2 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=1000 nf=200 ad=145 as=146.45 pd=1058 ps=1068.58 $ 5 x 1 um fingers, about 0.03 ohm of channel and gate for the bank (estimate)
XMC3 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=1000 nf=200 ad=145 as=146.45 pd=1058 ps=1068.58
XMC4 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=1000 nf=200 ad=145 as=146.45 pd=1058 ps=1068.58
XMC5 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=1000 nf=200 ad=145 as=146.45 pd=1058 ps=1068.58
XMC6 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=1000 nf=200 ad=145 as=146.45 pd=1058 ps=1068.58
XMC7 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=1000 nf=200 ad=145 as=146.45 pd=1058 ps=1068.58
XMC8 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=1000 nf=200 ad=145 as=146.45 pd=1058 ps=1068.58
XMC9 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=1000 nf=200 ad=145 as=146.45 pd=1058 ps=1068.58
XMC10 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=1000 nf=200 ad=145 as=146.45 pd=1058 ps=1068.58
XMC11 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=1000 nf=200 ad=145 as=146.45 pd=1058 ps=1068.58
XMC12 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=1000 nf=200 ad=145 as=146.45 pd=1058 ps=1068.58
XMC13 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=1000 nf=200 ad=145 as=146.45 pd=1058 ps=1068.58
XMC14 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=1000 nf=200 ad=145 as=146.45 pd=1058 ps=1068.58
XMC15 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=1000 nf=200 ad=145 as=146.45 pd=1058 ps=1068.58
XMC16 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=1000 nf=200 ad=145 as=146.45 pd=1058 ps=1068.58
XMC17 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=1000 nf=200 ad=145 as=146.45 pd=1058 ps=1068.58
XMC18 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=1000 nf=200 ad=145 as=146.45 pd=1058 ps=1068.58
XMC19 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=1000 nf=200 ad=145 as=146.45 pd=1058 ps=1068.58
XMC20 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=1000 nf=200 ad=145 as=146.45 pd=1058 ps=1068.58
XMC21 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=1000 nf=200 ad=145 as=146.45 pd=1058 ps=1068.58
XMC22 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=1000 nf=200 ad=145 as=146.45 pd=1058 ps=1068.58
XMC23 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=1000 nf=200 ad=145 as=146.45 pd=1058 ps=1068.58
XMC24 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=1000 nf=200 ad=145 as=146.45 pd=1058 ps=1068.58
XMC25 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=1000 nf=200 ad=145 as=146.45 pd=1058 ps=1068.58
XMC26 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=1000 nf=200 ad=145 as=146.45 pd=1058 ps=1068.58
XMC27 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=1000 nf=200 ad=145 as=146.45 pd=1058 ps=1068.58
XMC28 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=1000 nf=200 ad=145 as=146.45 pd=1058 ps=1068.58
XMC29 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=1000 nf=200 ad=145 as=146.45 pd=1058 ps=1068.58
XMC30 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=1000 nf=200 ad=145 as=146.45 pd=1058 ps=1068.58
XMC31 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=1000 nf=200 ad=145 as=146.45 pd=1058 ps=1068.58
XMC32 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=1000 nf=200 ad=145 as=146.45 pd=1058 ps=1068.58
XMC33 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=1000 nf=200 ad=145 as=146.45 pd=1058 ps=1068.58
XMC34 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=1000 nf=200 ad=145 as=146.45 pd=1058 ps=1068.58
XMC35 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=1000 nf=200 ad=145 as=146.45 pd=1058 ps=1068.58

* damping branch for the 500 MHz supply tank
* L1's 4 GHz current rides on the dip, so the branch is tuned for the dip and its resistor is
* a fifth of sqrt(1 nH / 283 pF). Four times that resistance lowers the overshoot by 0.2%
* and raises the dip by 1.1%.
XRD1 VDD DAMP sky130_fd_pr__res_generic_po w=60 l=2 $ 1.6 ohm each at tt, 0.4 ohm for the four
XRD2 VDD DAMP sky130_fd_pr__res_generic_po w=60 l=2
XRD3 VDD DAMP sky130_fd_pr__res_generic_po w=60 l=2
XRD4 VDD DAMP sky130_fd_pr__res_generic_po w=60 l=2
XMD1 VSS DAMP VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=1000 nf=200 ad=145 as=146.45 pd=1058 ps=1068.58 $ 31.4 pF a row at ss_hot, 126 pF holds the overshoot near 3.5%
XMD2 VSS DAMP VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=1000 nf=200 ad=145 as=146.45 pd=1058 ps=1068.58
XMD3 VSS DAMP VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=1000 nf=200 ad=145 as=146.45 pd=1058 ps=1068.58
XMD4 VSS DAMP VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=1000 nf=200 ad=145 as=146.45 pd=1058 ps=1068.58

.ends bypass
