.subckt mamut_edge CK DATA TRIM0 TRIM1 TRIM2 RFOUT VDD VSS

* always-on power manager
XPM CK DATA WAKE PM PMB CKD DONE VDD VSS pm

* switches, combiner and class-C driver
XCORE PM PMB CKD TRIM0 TRIM1 TRIM2 DRAIN FOUT VDD VSS core

* supply bypass at L1's supply end
XBYP VDD VSS bypass

* output ladder
XFLT DRAIN FOUT RFOUT VDD VSS filter

.ends mamut_edge
