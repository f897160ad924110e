.subckt trim TRIM0 TRIM1 TRIM2 TAIL VDD VSS

* sign
XMSN sign_n TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSP sign_n TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.18 um for leakage, leakage table

* thermometer decode, on_k high for every code at or below k
XMP2A on_p2 sign_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2B on_p2 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2C on_p2 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2A on_p2 sign_n p2_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2B p2_mid TRIM0 p2_low VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2C p2_low TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMP1A on_p1 sign_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1B on_p1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1A on_p1 sign_n p1_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1B p1_mid TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMP0A on_0 sign_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP0B on_0 TRIM0 p0_mid VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP0C p0_mid TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN0A on_0 sign_n p0_low VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN0B p0_low TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN0C p0_low TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMM1N on_m1 sign_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMM1P on_m1 sign_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMM2NA on_m2 sign_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMM2NB on_m2 TRIM0 m2_low VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMM2NC m2_low TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMM2PA on_m2 sign_n m2_mid VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMM2PB m2_mid TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMM2PC m2_mid TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMM3NA on_m3 sign_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMM3NB on_m3 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMM3PA on_m3 sign_n m3_mid VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMM3PB m3_mid TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMM4NA on_m4 sign_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMM4NB on_m4 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMM4NC on_m4 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMM4PA on_m4 sign_n m4_mid VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMM4PB m4_mid TRIM0 m4_low VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMM4PC m4_low TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tail of the stop gate
* The pulse ends when this array lets STOPG fall, so its conductance sets the width. Code 011 keeps the
* base alone and code 100 adds every leg. The legs are sized for steps of 10% and 5% of the width at tt
* (one-pulse bench), the base for +30% at code 011. The faster DELAY2 of the two-path core left the range at
* +28.6% and -19.0%, so the positive legs went up by 7% and the negative by 15%, the base down by 0.135 um.
XMTB TAIL VDD VSS VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.2 nf=1 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ always on
XMTP2 TAIL on_p2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.2 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ off at 011
XMTP1 TAIL on_p1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.66 l=0.2 nf=1 ad=0.1914 as=0.1914 pd=1.9 ps=1.9 $ off at 010 and 011
XMT0 TAIL on_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.805 l=0.2 nf=1 ad=0.2334 as=0.2334 pd=2.19 ps=2.19 $ off at 001 to 011
XMTM1 TAIL on_m1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.2 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ on at 111 to 100
XMTM2 TAIL on_m2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.2 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ on at 110 to 100
XMTM3 TAIL on_m3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.875 l=0.2 nf=1 ad=0.2537 as=0.2537 pd=2.33 ps=2.33 $ on at 101 and 100
XMTM4 TAIL on_m4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.155 l=0.2 nf=1 ad=0.3349 as=0.3349 pd=2.89 ps=2.89 $ on at 100

.ends trim
