mamut-edge width testbench: one pulse, for mismatch
.include $ROOT/spice/mamut_edge.sp

* supply through its connection
vsupply supply 0 {vdd}
rsupply supply supply_mid 0.2
lsupply supply_mid vdd_pin 1n

* one clock edge with data high
vck ck_source 0 pulse(0 {vdd} 4n 100p 100p 20n 100n)
rck ck_source ck 50
vdata data_source 0 {vdd}
rdata data_source data 50
vpol pol_source 0 0
rpol pol_source pol 50

xdut ck data pol trim0 trim1 trim2 rfout vdd_pin 0 mamut_edge

* trim pins tied low, code 000
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k

rload rfout 0 50

.control
set num_threads=1
tran 1p 16n
let ck = v(ck)
let data = v(data)
let nandb = v(xdut.xcore.nandb)
let drvg = v(xdut.xcore.drvga)
set filetype=binary
write width.raw ck data nandb drvg
.endc
.end
