.subckt driver NANDB CKD DRVG DRAIN FOUT VDD VSS

* not-CKD
XMCKP CKB CKD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the CKD net
XMCKN CKB CKD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* gating NOR
XMNORP1 NORM CKB VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ static input, wide to keep the series pair fast
XMNORP2 NOR NANDB NORM VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ small load for the combiner
XMNORN1 NOR NANDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load for the combiner
XMNORN2 NOR CKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds NOR low while CKD is low

* taper
XMT1P T1 NOR VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fan-out about four
XMT1N T1 NOR VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT2P T2 T1 VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ fan-out about four
XMT2N T2 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT3P T3 T2 VDD VDD sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9 $ fan-out about four
XMT3N T3 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74
XMT4P DRVG T3 VDD VDD sky130_fd_pr__pfet_01v8 w=270 l=0.15 nf=28 ad=39.15 as=41.95 pd=278.1 ps=298 $ fan-out about four
XMT4N DRVG T3 VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5

* class-C stack
XMSW MID DRVG VSS VSS sky130_fd_pr__nfet_01v8 w=800 l=0.15 nf=80 ad=116 as=118.9 pd=823.2 ps=843.8 $ drain charge for 0.8 Vpp at ss_cold
XMCAS DRAIN VDD MID VSS sky130_fd_pr__nfet_01v8 w=800 l=0.15 nf=80 ad=116 as=118.9 pd=823.2 ps=843.8 $ cascode keeps Vds below 1.98 V as DRAIN rings up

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
XCD9 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 mf=1
XCD10 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 mf=1
XCD11 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 mf=1
XCD12 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 mf=1
XCD13 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 mf=1
XCD14 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 mf=1
XCD15 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 mf=1
XCD16 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 mf=1
XCD17 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 mf=1
XCD18 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 mf=1
XCD19 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 mf=1
XCD20 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 mf=1

* estimated wire loads
CWNANDB NANDB VSS 5f
CWCKD CKD VSS 5f
CWDRVG DRVG VSS 60f
CWDRAIN DRAIN VSS 100f

.ends driver
