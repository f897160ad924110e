.subckt switches PM PMB VVDD VGND VDD VSS

* header
XMHDR VVDD PM VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=0.25 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5 $ 0.00033 na/um at ff_hot, leakage table; 2 times the first header, holds VVDD within 5% while the b path's last stages draw on it

* footer
XMFTR VGND PMB VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ 0.047 na/um at ff_hot, leakage table; VGND settles before VVDD, widened with the header

.ends switches
