mamut-edge one-pulse testbench: one clock edge with data high from the DC sleep point
.include $ROOT/spice/mamut_edge.sp

* supply through its connection
vsupply supply 0 {vdd}
rsupply supply supply_mid 0.2
lsupply supply_mid vdd_pin 1n

* one clock edge with data high
vck ck_source 0 pulse(0 {vdd} 4n 100p 100p 100n 200n)
rck ck_source ck 50
vdata data_source 0 {vdd}
rdata data_source data 50
vpol pol_source 0 0
rpol pol_source pol 50

xdut ck data pol trim0 trim1 trim2 rfout vdd_pin 0 mamut_edge

* trim pins through their resistors, code 000 unless the trim testbench sets the bits
.param trim_bit0=0 trim_bit1=0 trim_bit2=0
vtrim0 trim0_level 0 {trim_bit0*vdd}
vtrim1 trim1_level 0 {trim_bit1*vdd}
vtrim2 trim2_level 0 {trim_bit2*vdd}
rtrim0 trim0_level trim0 1k
rtrim1 trim1_level trim1 1k
rtrim2 trim2_level trim2 1k
rload rfout 0 50

.control
set num_threads=1
tran 5p 40n
let isupply = -i(vsupply)
let ck = v(ck)
let data = v(data)
let rfout = v(rfout)
let vdd_pin = v(vdd_pin)
let nandb = v(xdut.xcore.nandb)
let drvg = v(xdut.xcore.drvga)
let switch_ds = v(xdut.xcore.mida)
let switch_dg = v(xdut.xcore.mida) - v(xdut.xcore.drvga)
set filetype=binary
write one_pulse.raw ck data rfout vdd_pin isupply nandb drvg switch_ds switch_dg
.endc
.end
