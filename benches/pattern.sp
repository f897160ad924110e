mamut-edge pattern testbench: 64 bits at 1 Mb/s, each one sent with the polarity of a second 64-bit stream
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
rpol pol_source pol 50

xdut ck data pol trim0 trim1 trim2 rfout vdd_pin 0 mamut_edge

* trim pins tied low, code 000
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k

rload rfout 0 50

* reference pulse of POL low: a copy of the ladder kicked at 0.1 us by a sink at DRAIN
* Its drains carry an estimate of the stacks' 3.1 pF and the wiring's 1.4 pF, and it has its own
* supply, so its only tie to the macro is the ladder's netlist. The sink is the testbench's, about
* the drive pulse's width and height.
vreference reference_vdd 0 {vdd}
xreference reference_drain reference_drainb reference_rfout reference_vdd 0 filter
creference_drain reference_drain 0 4.5p
creference_drainb reference_drainb 0 4.5p
ireference reference_drain 0 pulse(0 0.3 0.1u 30p 30p 80p 1)
rreference reference_rfout 0 50

.control
set num_threads=1
tran 0.5n 64.52u
let ck = v(ck)
let data = v(data)
let pol = v(pol)
let rfout = v(rfout)
let reference = v(reference_rfout)
set filetype=binary
write pattern.raw ck data pol rfout reference
.endc
.end
