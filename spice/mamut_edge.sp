.subckt mamut_edge CK DATA POL TRIM0 TRIM1 TRIM2 RFOUT VDD VSS

* always-on power manager
XPM CK DATA POL WAKE PM PMB CKD DONE SELA SELB VDD VSS pm

* switches, combiner and both class-C paths
XCORE PM PMB CKD SELA SELB TRIM0 TRIM1 TRIM2 DRAIN DRAINB VDD VSS core

* supply bypass at the transformer's centre tap
XBYP VDD VSS bypass

* output ladder
XFLT DRAIN DRAINB RFOUT VDD VSS filter

.ends mamut_edge
