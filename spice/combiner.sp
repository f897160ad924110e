.subckt combiner CKD NANDB VVDD VGND VDD VSS

* input buffer
XMN0 ckd_bar CKD VGND VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP0 ckd_bar CKD VVDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* edge a
XMN1 edge_a ckd_bar VGND VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP1 edge_a ckd_bar VVDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* delay stages
XMN2 delay1 edge_a VGND VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 delay1 edge_a VVDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1 delay1 VGND sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMN3 delay2 delay1 VGND VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3 delay2 delay1 VVDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC2 delay2 VVDD sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMN4 edge_b delay2 VGND VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP4 edge_b delay2 VVDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nand
XMN5 NANDB edge_a stack VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN6 stack edge_b VGND VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP5 NANDB edge_a VVDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP6 NANDB edge_b VVDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* estimated wire load
CW1 CKD VSS 10f
CW2 NANDB VSS 10f

.ends combiner
