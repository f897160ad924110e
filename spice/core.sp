.include switches.sp
.include combiner.sp
.include driver.sp

.subckt core PM PMB CKD DRAIN FOUT VDD VSS
xswitches PM PMB VVDD VGND VDD VSS switches
xcombiner CKD NANDB DELAY2 VVDD VGND VDD VSS combiner
xdriver NANDB DELAY2 CKD DRVG MID DRAIN FOUT VDD VSS driver
.ends core
