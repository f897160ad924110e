.include switches.sp
.include combiner.sp
.include driver.sp
.include trim.sp

.subckt core PM PMB CKD TRIM0 TRIM1 TRIM2 DRAIN FOUT VDD VSS
xswitches PM PMB VVDD VGND VDD VSS switches
xcombiner CKD NANDB DELAY2 VVDD VGND VDD VSS combiner
xdriver NANDB DELAY2 CKD DRVG MID DRAIN FOUT TAIL VDD VSS driver
xtrim TRIM0 TRIM1 TRIM2 TAIL VDD VSS trim
.ends core
