.subckt switches PM PMB VVDD VGND VDD VSS

* header
XMHDR VVDD PM VDD VDD sky130_fd_pr__pfet_01v8 w=140 l=0.25 nf=28 ad=20.3 as=21.75 pd=148.1 ps=158.6 $ 0.00033 na/um at ff_hot, leakage table; holds VVDD within 5% while the b path and NANDB's two NOR loads draw on it (4.4% at ff_hot, 5.0% with 120 um)

* footer
XMFTR VGND PMB VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ 0.047 na/um at ff_hot, leakage table; VGND settles before VVDD, widened with the header

.ends switches
