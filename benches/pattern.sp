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

* reference pulse of POL low: a copy of the ladder driven by a copy of path A's class-C stack
* The stack's gate gets a bench pulse of the nominal DRVG width, centred 0.1 us plus 70 ps, and it has
* its own supply, so its only ties to the macro are the ladder's netlist and the stack's sizes. The
* wire loads are those estimated for the drawn core's drains.
vreference reference_vdd 0 {vdd}
vreference_gate reference_gate 0 pwl(0 0 100.0n 0 100.03n {vdd} 100.11n {vdd} 100.14n 0)
xreference_switch reference_mid reference_gate 0 0 sky130_fd_pr__nfet_01v8 w=920 l=0.15 nf=92 ad=133.4 as=136.3 pd=946.7 ps=967.3
xreference_cascode reference_drain reference_vdd reference_mid 0 sky130_fd_pr__nfet_g5v0d10v5 w=8600 l=0.5 nf=430 ad=1247 as=1253 pd=8725 ps=8765
xreference_cascodeb reference_drainb reference_vdd reference_midb 0 sky130_fd_pr__nfet_g5v0d10v5 w=8600 l=0.5 nf=430 ad=1247 as=1253 pd=8725 ps=8765
xreference_switchb reference_midb 0 0 0 sky130_fd_pr__nfet_01v8 w=920 l=0.15 nf=92 ad=133.4 as=136.3 pd=946.7 ps=967.3
xreference reference_drain reference_drainb reference_rfout reference_vdd 0 filter
cwreference_drain reference_drain 0 0.4p
cwreference_drain_mid reference_drain reference_mid 1p
cwreference_drainb reference_drainb 0 0.4p
cwreference_drainb_mid reference_drainb reference_midb 1p
rreference reference_rfout 0 50

* the truncation error sets the steps in each pulse; the 5 ns bound only lengthens them asleep
.control
set num_threads=1
tran 0.5n 64.52u 0 5n
let ck = v(ck)
let data = v(data)
let pol = v(pol)
let rfout = v(rfout)
let reference = v(reference_rfout)
let drive = v(xdut.xcore.drvga) + v(xdut.xcore.drvgb)
set filetype=binary
write pattern.raw ck data pol rfout reference drive
.endc
.end
