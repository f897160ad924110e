.subckt switches PM PMB VVDD VGND VDD VSS

* header
XMHDR VVDD PM VDD VDD sky130_fd_pr__pfet_01v8 w=90 l=0.25 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8 $ 0.00033 na/um at ff_hot, leakage table; 1.5 times the first header, rail bounce 3.7% at tt in the pulse bench

* footer
XMFTR VGND PMB VSS VSS sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=9 ad=5.22 as=5.8 pd=38.58 ps=42.87 $ 0.047 na/um at ff_hot, leakage table; VGND settles before VVDD, bounce under 4% in the pulse bench

.ends switches
