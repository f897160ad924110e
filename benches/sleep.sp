mamut-edge sleep testbench: asleep after a one with POL high and after a zero with POL low, with CK high and low
.include $ROOT/spice/mamut_edge.sp

* supply through its connection
vsupply supply 0 {vdd}
rsupply supply supply_mid 0.2
lsupply supply_mid vdd_pin 1n

* clock held 5 us in each state
vck ck_source 0 pwl(0 0 1u 0 1.0001u {vdd} 6u {vdd} 6.0001u 0 11u 0 11.0001u {vdd} 16u {vdd} 16.0001u 0)
rck ck_source ck 50
vdata data_source 0 pwl(0 {vdd} 6u {vdd} 6.0001u 0)
rdata data_source data 50
vpol pol_source 0 pwl(0 {vdd} 6u {vdd} 6.0001u 0)
rpol pol_source pol 50

xdut ck data pol trim0 trim1 trim2 rfout vdd_pin 0 mamut_edge

* trim pins tied low, code 000
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k

rload rfout 0 50

.control
set num_threads=1
tran 1n 21.1u
let isupply = -i(vsupply)
let ck = v(ck)
let data = v(data)
set filetype=binary
write sleep.raw ck data isupply
.endc
.end
