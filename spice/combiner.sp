.subckt combiner CKD NANDB DELAY2 VVDD VGND VDD VSS

* input buffer
XMN0 ckd_bar CKD VGND VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 34 ps into 10 fF at tt, lvt delay table
XMP0 ckd_bar CKD VVDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* edge a
XMN1 edge_a ckd_bar VGND VSS sky130_fd_pr__nfet_01v8_lvt w=2.1 l=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMP1 edge_a ckd_bar VVDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ fast edge_a lengthens nandb more at ff than at ss, 0.85 Vpp at ff with 1.62 V in the pulse bench

* edge b
* The loaded node falls through an lvt nfet because a pfet charging it spread the width 2.4 times between ff_hot and ss_cold.
XMN2 delay1 edge_a VGND VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sized with the drawn core, nandb 122 ps at tt in the pulse bench
XMP2 delay1 edge_a VVDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ precharges delay1 after the wake, 2 um left edge_b low until 33 ps before edge_a rose at ff with 1.62 V
XC1 delay1 VGND sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 $ to VGND so the falling node draws nothing from the rails, cut from 1.6 um once the drawn wiring loaded delay1
XMN3 DELAY2 delay1 VGND VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMP3 DELAY2 delay1 VVDD VDD sky130_fd_pr__pfet_01v8 w=14.5 l=0.15 nf=4 ad=2.103 as=3.154 pd=16.4 ps=24.6 $ weak, so the b path's delay moves alike at ff and ss, and strong enough for DELAY2's 28 ff of wiring to both stop gates (DRVG 214 ps at ss_cold with 8.5 um)
XMN4 edge_b DELAY2 VGND VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ drives edge_b's 4.5 fF of drawn wiring, lvt delay table
XMP4 edge_b DELAY2 VVDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* nand
* A wider edge_b pfet shortens nandb more at ss than at ff, which lets the taper fire at ff with 1.62 V without widening drvg at ss. It draws nandb's charge from VVDD faster, so it stops at 11 um (20 um gave 7% rail bounce).
XMN5 NANDB edge_a stack VSS sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16 $ 35 ps falling into 60 fF at tt in drive bench
XMN6 stack edge_b VGND VSS sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16
XMP5 NANDB edge_a VVDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ charges nandb after the wake once edge_b is up, 1.5 um left it under 90% of VDD at the edge at ff with 1.62 V
XMP6 NANDB edge_b VVDD VDD sky130_fd_pr__pfet_01v8 w=11 l=0.15 nf=4 ad=1.595 as=2.3925 pd=12.16 ps=18.24 $ ends nandb, rail bounce 4.5% at ff_hot in the pulse bench

.ends combiner
