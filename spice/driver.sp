.subckt driver NANDB CKD DRVG MID DRAIN FOUT VDD VSS

* not-CKD
XMCKN CKB CKD VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ skewed low so CKB is down before NANDB falls, 452 uA/um at tt, gm/ID table
XMCKP CKB CKD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on in sleep, rises only at the return to sleep

* gating nor
* The CKB pfet is long because it is off in sleep, and it blocks the leakage of the short NANDB pfet below it.
XMNORP1 NORM CKB VDD VDD sky130_fd_pr__pfet_01v8 w=75 l=0.18 nf=15 ad=11.6 as=11.6 pd=84.64 ps=84.64 $ 3.7 times the NANDB pfet, 0.18 um since 0.25 um lost the pulse at the ff 1.62 V crossing
XMNORP2 NOR NANDB NORM VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ 20 um let nor peak at 1.35 V with the drawn core at tt, probe of the drive chain
XMNORN1 NOR NANDB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 41 ps trailing edge into 100 fF at tt in drive bench
XMNORN2 NOR CKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds NOR low while CKD is low

* taper
* The wide taper pfets that are off in sleep are at 0.18 um, not 0.25 um, whose slow leading edges lost the pulse.
XMT1N T1 NOR VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ 36 ps leading edge into 0.4 pF at tt in drive bench
XMT1P T1 NOR VDD VDD sky130_fd_pr__pfet_01v8 w=45 l=0.15 nf=9 ad=7.25 as=7.25 pd=52.9 ps=52.9 $ on in sleep, trims the chain's widening, drvg 114 ps at tt in the pulse bench
XMT2P T2 T1 VDD VDD sky130_fd_pr__pfet_01v8 w=135 l=0.18 nf=27 ad=20.3 as=20.3 pd=148.12 ps=148.12 $ off in sleep, 0.18 um for a fast leading edge at 1.62 V, drvg 167 ps at ss_cold in the pulse bench
XMT2N T2 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=70 l=0.15 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64 $ trailing edge, holds t2 within 10 ps of t1's width at tt, probe of the drive chain
XMT3N T3 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=130 l=0.15 nf=26 ad=18.85 as=20.3 pd=137.5 ps=148.1 $ 52 ps leading edge into 2.4 pF at tt in drive bench
XMT3P T3 T2 VDD VDD sky130_fd_pr__pfet_01v8 w=500 l=0.15 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58 $ on in sleep, trailing edge of t3, narrows drvg at ss
XMT4P DRVG T3 VDD VDD sky130_fd_pr__pfet_01v8 w=850 l=0.18 nf=170 ad=123.2 as=124.7 pd=899.3 ps=909.9 $ off in sleep, 0.18 um as t2, 0.071 uA for the macro asleep at ff_hot in the sleep bench
XMT4N DRVG T3 VSS VSS sky130_fd_pr__nfet_01v8 w=800 l=0.15 nf=160 ad=116 as=117.45 pd=846.4 ps=856.98 $ trailing edge against 0.3 pF of drawn wiring on drvg, drvg 84 ps at ff_hot in the pulse bench

* class-c stack
XMSW MID DRVG VSS VSS sky130_fd_pr__nfet_01v8 w=1100 l=0.15 nf=110 ad=159.5 as=162.4 pd=1131.9 ps=1152.48 $ 0.94 Vpp at ss_hot and 77 pJ at tt in the pulse bench with the drawn core, 313 uA/um at ss_hot, gm/ID table
XMCAS DRAIN VDD MID VSS sky130_fd_pr__nfet_g5v0d10v5 w=8600 l=0.5 nf=430 ad=1247 as=1253 pd=8725 ps=8765 $ 58.5 against 313 uA/um for the switch at ss_hot, gm/ID table

* coupling capacitor
XC1 DRAIN FOUT sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9 mf=1 $ 0.127 pF series capacitor of the middle resonator, ladder scaled 4.9% up in frequency for equal band margins

.ends driver
