.include switches.sp
.include combiner.sp
.include driver.sp
.include trim.sp

.subckt core PM PMB CKD SELA SELB TRIM0 TRIM1 TRIM2 DRAIN DRAINB VDD VSS
xswitches PM PMB VVDD VGND VDD VSS switches
xcombiner CKD NANDB DELAY2 VVDD VGND VDD VSS combiner
xdriver NANDB DELAY2 CKD SELA SELB DRVGA DRVGB MIDA MIDB DRAIN DRAINB TAIL VDD VSS driver
xtrim TRIM0 TRIM1 TRIM2 TAIL VDD VSS trim
.ends core
