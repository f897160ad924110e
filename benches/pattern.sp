mamut-edge pattern testbench: 64-bit on-off keying at 1 Mb/s
.include $ROOT/spice/mamut_edge.sp
.include $ROOT/benches/pattern_data.inc

* supply through its connection
vsupply supply 0 {vdd}
rsupply supply supply_mid 0.2
lsupply supply_mid vdd_pin 1n

* clock and data from 50 ohm
vck ck_source 0 pulse(0 {vdd} 0.5u 100p 100p 0.4999u 1u)
rck ck_source ck 50
rdata data_source data 50

xdut ck data trim0 trim1 trim2 rfout vdd_pin 0 mamut_edge

* trim pins tied low, code 000
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k

rload rfout 0 50

.control
set num_threads=1
tran 0.5n 64.52u
let ck = v(ck)
let data = v(data)
let rfout = v(rfout)
set filetype=binary
write pattern.raw ck data rfout
.endc
.end
