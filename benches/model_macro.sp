mamut-edge model run: whole macro, bits 1 0 1 at 100 kb/s, the first one with POL low and the second with POL high
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/mamut_edge.sp

* supply through its connection
vsupply supply 0 {vdd}
rsupply supply supply_mid 0.2
lsupply supply_mid vdd_pin 1n

* clock and data from 50 ohm, data changing on the falling clock edge
vck ck_source 0 pulse(0 {vdd} 1u 100p 100p 4.9999u 10u)
rck ck_source ck 50
vdata data_source 0 pwl(0 {vdd} 6u {vdd} 6.0001u 0 16u 0 16.0001u {vdd} 26u {vdd} 26.0001u 0)
rdata data_source data 50
vpol pol_source 0 pwl(0 0 16u 0 16.0001u {vdd})
rpol pol_source pol 50

xdut ck data pol trim0 trim1 trim2 rfout vdd_pin 0 mamut_edge

* trim pins tied low, code 000
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k

rload rfout 0 50

.control
set num_threads=1
tran 0.5n 30.9995u
let isupply = -i(vsupply)
let ck = v(ck)
let data = v(data)
let rfout = v(rfout)
set filetype=binary
write model_macro.raw ck data isupply rfout
.endc
.end
