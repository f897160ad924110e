.subckt driver NANDB DELAY2 CKD SELA SELB DRVGA DRVGB MIDA MIDB DRAIN DRAINB TAIL VDD VSS
xpatha NANDB DELAY2 CKD SELA DRVGA MIDA DRAIN TAIL VDD VSS drive_path
xpathb NANDB DELAY2 CKD SELB DRVGB MIDB DRAINB TAIL VDD VSS drive_path
.ends driver

.subckt drive_path NANDB DELAY2 CKD SEL DRVG MID DRAIN TAIL VDD VSS

* not-CKD, enabled by SEL
* SEL is static, so its nfet sits under the CKD nfet and is wide: the stack falls about as fast as
* the former 12 um inverter while CKD sees 17 um a path. A disabled path keeps CKB high, its NOR low
* and DRVG low.
XMCKN1 CKB CKD CKM VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ on the timed edge, CKB down before NANDB falls
XMCKN2 CKM SEL VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ static, twice the CKD nfet
XMCKP1 CKB CKD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on in sleep, rises only at the return to sleep
XMCKP2 CKB SEL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds a disabled path's CKB high

* enable of the stop gate
* The stop gate takes CKE instead of CKD, so a disabled path's STOPB never switches. CKE rises two
* gates after CKD, well before DELAY2.
XMCEN CKE CKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trailing edge, not timed
XMCEP CKE CKB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ off in sleep, 0.18 um, into the stop gate's 10 um

* gating nor, start of the drive pulse
* The CKB pfet is long because it is off in sleep, and it blocks the leakage of the short NANDB pfet below it.
XMNORP1 NORM CKB VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.18 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ 1.5 times the NANDB pfet, 0.18 um as it is off in sleep
XMNORP2 NOR NANDB NORM VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ the combiner's only always-on load, rail bounce under 5%
XMNORN1 NOR NANDB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ weak trailing edge, so the start stages carry a wide pulse at full height
XMNORN2 NOR CKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds NOR low while CKD is low

* start stages
* Only their leading edges are timed: STOPB ends the pulse at T3 before their trailing edges arrive.
XMT1N T1 NOR VSS VSS sky130_fd_pr__nfet_01v8 w=35 l=0.15 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ leading edge into T2's 205 um, fan-out 4
XMT1P T1 NOR VDD VDD sky130_fd_pr__pfet_01v8 w=45 l=0.15 nf=9 ad=7.25 as=7.25 pd=52.9 ps=52.9 $ on in sleep
XMT2P T2 T1 VDD VDD sky130_fd_pr__pfet_01v8 w=135 l=0.18 nf=27 ad=20.3 as=20.3 pd=148.1 ps=148.1 $ off in sleep, 0.18 um, leading edge into the drive nand's 336 um
XMT2N T2 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=70 l=0.15 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64 $ trailing edge, not timed

* stop gate, end of the drive pulse
* DELAY2 rises one stage before edge_b falls, so the stop path is as long as the start path and
* the pulse width follows the combiner's b path over the corners. The trim's array below TAIL sets
* how fast STOPG falls, so the trim moves the end of DRVG alone and NANDB keeps its width.
XMSGN1 STOPG DELAY2 STOPM VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ about as strong as the array at code 000, so both set STOPG's fall
XMSGN2 STOPM CKE TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ gates the floating combiner off in sleep
XMSGP1 STOPG DELAY2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ no drain-source voltage in sleep
XMSGP2 STOPG CKE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds STOPG high in sleep

* stop stages
XMSAN STOPA STOPG VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ not timed
XMSAP STOPA STOPG VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.18 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ off in sleep, 0.18 um, slowed from 50 um to offset the later start edge under the second NOR
XMSBN STOPB STOPA VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=25 ad=30.16 as=30.16 pd=215.5 ps=215.5 $ leading edge into the drive nand's 784 um, fan-out 3.9
XMSBP STOPB STOPA VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ on in sleep, not timed

* drive nand: T3 falls with T2 and rises with STOPB, so no stage carries a pulse narrower than T3's
XMDN1 T3 T2 DRVM VSS sky130_fd_pr__nfet_01v8 w=335.8 l=0.15 nf=46 ad=48.69 as=48.69 pd=349.1 ps=349.1 $ drawn on one diffusion with XMDN2, each middle node shared by a finger of both, T3 down within the pulse at ff with 1.62 V
XMDN2 DRVM STOPB VSS VSS sky130_fd_pr__nfet_01v8 w=335.8 l=0.15 nf=46 ad=48.69 as=50.81 pd=349.1 ps=364.3 $ on before the pulse, as XMDN1
XMDP1 T3 T2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ holds T3 high in sleep, on in sleep
XMDP2 T3 STOPB VDD VDD sky130_fd_pr__pfet_01v8 w=448 l=0.15 nf=56 ad=64.96 as=67.28 pd=464.2 ps=480.8 $ ends the pulse sharply (95.8% at code 100 at ff_hot with 352 um); 560 um put 1.986 V on the switch's gate at ff_cold, no drain-source voltage in sleep so 0.15 um leaks nothing

* output stage
XMT4P DRVG T3 VDD VDD sky130_fd_pr__pfet_01v8 w=848 l=0.18 nf=106 ad=123 as=125.3 pd=878.7 ps=895.3 $ off in sleep, 0.18 um, DRVG at full height within a 100 ps T3 pulse at ff with 1.62 V
XMT4N DRVG T3 VSS VSS sky130_fd_pr__nfet_01v8 w=352 l=0.15 nf=44 ad=51.04 as=53.36 pd=364.8 ps=381.3 $ trailing edge, DRVG drains 1200 um against the former 1650 um

* class-c stack
XMSW MID DRVG VSS VSS sky130_fd_pr__nfet_01v8 w=920 l=0.15 nf=92 ad=133.4 as=136.3 pd=946.7 ps=967.3 $ full-height drive passes 0.8 Vpp at ss_hot with less width, 313 uA/um at ss_hot, gm/ID table
XMCAS DRAIN VDD MID VSS sky130_fd_pr__nfet_g5v0d10v5 w=8600 l=0.5 nf=430 ad=1247 as=1253 pd=8725 ps=8765 $ 58.5 against 313 uA/um for the switch at ss_hot, gm/ID table

.ends drive_path
