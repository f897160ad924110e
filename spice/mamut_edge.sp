.subckt mamut_edge CK DATA RFOUT VDD VSS

* always-on power manager
XPM CK DATA WAKE PM PMB CKD DONE VDD VSS pm

* header and footer
XSW PM PMB VVDD VGND VDD VSS switches

* gated edge combiner
XCOMB CKD NANDB VVDD VGND VDD VSS combiner

* class-C driver
XDRV NANDB CKD DRVG DRAIN FOUT VDD VSS driver

* output ladder
XFLT DRAIN FOUT RFOUT VDD VSS filter

.ends mamut_edge
