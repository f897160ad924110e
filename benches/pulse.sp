mamut-edge pulse testbench: bits 0 1 1 0 at 1 Mb/s from the DC sleep point, the first one with POL low and the second with POL high
.include $ROOT/spice/mamut_edge.sp

* supply through its connection
vsupply supply 0 {vdd}
rsupply supply supply_mid 0.2
lsupply supply_mid vdd_pin 1n

* clock and data from 50 ohm
vck ck_source 0 pulse(0 {vdd} 0.5u 100p 100p 0.4999u 1u)
rck ck_source ck 50
vdata data_source 0 pwl(0 0 1u 0 1.0001u {vdd} 3u {vdd} 3.0001u 0)
rdata data_source data 50
vpol pol_source 0 pwl(0 0 2u 0 2.0001u {vdd})
rpol pol_source pol 50

xdut ck data pol trim0 trim1 trim2 rfout vdd_pin 0 mamut_edge

* trim pins tied low, code 000
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k

rload rfout 0 50

.control
set num_threads=1
tran 50p 3.52u
let isupply = -i(vsupply)
let wake = v(xdut.wake)
let pm = v(xdut.pm)
let ckd = v(xdut.ckd)
let done = v(xdut.done)
let vvdd = v(xdut.xcore.vvdd)
let vgnd = v(xdut.xcore.vgnd)
let nandb = v(xdut.xcore.nandb)
let drvga = v(xdut.xcore.drvga)
let drvgb = v(xdut.xcore.drvgb)
let drain = v(xdut.drain)
let drainb = v(xdut.drainb)
let switch_ds_a = v(xdut.xcore.mida)
let switch_dg_a = v(xdut.xcore.mida) - v(xdut.xcore.drvga)
let switch_gs_a = v(xdut.xcore.drvga)
let switch_ds_b = v(xdut.xcore.midb)
let switch_dg_b = v(xdut.xcore.midb) - v(xdut.xcore.drvgb)
let switch_gs_b = v(xdut.xcore.drvgb)
let cascode_ds_a = v(xdut.drain) - v(xdut.xcore.mida)
let cascode_dg_a = v(xdut.drain) - v(vdd_pin)
let cascode_gs_a = v(vdd_pin) - v(xdut.xcore.mida)
let cascode_db_a = v(xdut.drain)
let cascode_ds_b = v(xdut.drainb) - v(xdut.xcore.midb)
let cascode_dg_b = v(xdut.drainb) - v(vdd_pin)
let cascode_gs_b = v(vdd_pin) - v(xdut.xcore.midb)
let cascode_db_b = v(xdut.drainb)
let pol = v(pol)
let ck = v(ck)
let data = v(data)
let rfout = v(rfout)
let vdd_pin = v(vdd_pin)
set filetype=binary
write pulse.raw ck data pol rfout vdd_pin isupply wake pm ckd done vvdd vgnd nandb drvga drvgb drain drainb switch_ds_a switch_dg_a switch_gs_a switch_ds_b switch_dg_b switch_gs_b cascode_ds_a cascode_dg_a cascode_gs_a cascode_db_a cascode_ds_b cascode_dg_b cascode_gs_b cascode_db_b
.endc
.end
