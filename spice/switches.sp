.subckt switches PM PMB VVDD VGND VDD VSS

* header
XMHDR VVDD PM VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=8.7 pd=63.48 ps=63.48 $ settles the rails in under 80 ps at tt

* footer
XMFTR VGND PMB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=4.35 pd=31.74 ps=31.74 $ half the header, for the nfet's higher mobility

* estimated wire loads
CWVVDD VVDD VSS 50f
CWVGND VGND VSS 50f

.ends switches
