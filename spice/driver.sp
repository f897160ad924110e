.subckt driver NANDB CKD DRVG DRAIN FOUT VDD VSS

* not-CKD
XMCKP CKB CKD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the CKD net
XMCKN CKB CKD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* gating NOR
XMNORP1 NORM CKB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ static input, wide to keep the series pair fast
XMNORP2 NOR NANDB NORM VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small load for the combiner
XMNORN1 NOR NANDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load for the combiner
XMNORN2 NOR CKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds NOR low while CKD is low

* taper
XMT1P T1 NOR VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ fan-out about four
XMT1N T1 NOR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2P T2 T1 VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16 $ fan-out about four
XMT2N T2 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMT3P T3 T2 VDD VDD sky130_fd_pr__pfet_01v8 w=45 l=0.15 nf=4 ad=6.525 as=9.787 pd=46.16 ps=69.24 $ fan-out about four
XMT3N T3 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16
XMT4P DRVG T3 VDD VDD sky130_fd_pr__pfet_01v8 w=140 l=0.15 nf=14 ad=20.3 as=23.2 pd=144.1 ps=164.6 $ fan-out about four
XMT4N DRVG T3 VSS VSS sky130_fd_pr__nfet_01v8 w=55 l=0.15 nf=6 ad=7.975 as=10.63 pd=56.74 ps=75.65

* class-C stack
XMSW MID DRVG VSS VSS sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=60 ad=87 as=89.9 pd=617.4 ps=638 $ drain charge for 0.8 Vpp at ss_cold
XMCAS DRAIN VDD MID VSS sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=60 ad=87 as=89.9 pd=617.4 ps=638 $ cascode keeps Vds below 1.98 V as DRAIN rings up

* coupling capacitor
XC1 DRAIN FOUT sky130_fd_pr__cap_mim_m3_1 w=8.3 l=8.3 mf=1 $ series capacitor of the middle resonator

* decoupling
XCD1 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 mf=1
XCD2 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 mf=1
XCD3 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 mf=1
XCD4 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 mf=1
XCD5 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 mf=1
XCD6 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 mf=1
XCD7 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 mf=1
XCD8 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 mf=1

* estimated wire loads
CWNANDB NANDB VSS 5f
CWCKD CKD VSS 5f
CWDRVG DRVG VSS 60f
CWDRAIN DRAIN VSS 100f

.ends driver
