.subckt mamut_edge CK DATA TRIM0 TRIM1 TRIM2 RFOUT VDD VSS

* always-on power manager
XPM CK DATA WAKE PM PMB CKD DONE VDD VSS pm

* switches, combiner and both class-C paths
* The power manager has no POL input yet, so path A is enabled for today's polarity.
XCORE PM PMB CKD VDD VSS TRIM0 TRIM1 TRIM2 DRAIN DRAINB VDD VSS core

* supply bypass at L1's supply end
XBYP VDD VSS bypass

* output ladder
XFLT DRAIN DRAINB RFOUT VDD VSS filter

.ends mamut_edge
