mamut-edge pulse testbench: bits 0 1 1 0 at 1 Mb/s from the DC sleep point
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

xdut ck data trim0 trim1 trim2 rfout vdd_pin 0 mamut_edge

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
let drvg = v(xdut.xcore.drvg)
let drain = v(xdut.drain)
let switch_ds = v(xdut.xcore.mid)
let switch_dg = v(xdut.xcore.mid) - v(xdut.xcore.drvg)
let switch_gs = v(xdut.xcore.drvg)
let cascode_ds = v(xdut.drain) - v(xdut.xcore.mid)
let cascode_dg = v(xdut.drain) - v(vdd_pin)
let cascode_gs = v(vdd_pin) - v(xdut.xcore.mid)
let cascode_db = v(xdut.drain)
let ck = v(ck)
let data = v(data)
let rfout = v(rfout)
let vdd_pin = v(vdd_pin)
set filetype=binary
write pulse.raw ck data rfout vdd_pin isupply wake pm ckd done vvdd vgnd nandb drvg drain switch_ds switch_dg switch_gs cascode_ds cascode_dg cascode_gs cascode_db
.endc
.end
