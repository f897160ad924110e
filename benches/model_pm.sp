mamut-edge model run: the power manager loaded by the core, a zero then a one at 1 Mb/s
.include @HEADER@
.include @NETLIST@

* supply through its connection
vsupply supply 0 {vdd}
rsupply supply supply_mid 0.2
lsupply supply_mid vdd_pin 1n

* power manager metered alone
vmeter vdd_pin vdd_pm 0

* clock and data from 50 ohm
vck ck_source 0 pulse(0 {vdd} 0.5u 100p 100p 0.4999u 1u)
rck ck_source ck 50
vdata data_source 0 pwl(0 0 1u 0 1.0001u {vdd} 2u {vdd} 2.0001u 0)
rdata data_source data 50
vpol pol_source 0 0
rpol pol_source pol 50

xpm ck data pol wake pm pmb ckd done sela selb vdd_pm 0 pm
xcore pm pmb ckd sela selb trim0 trim1 trim2 drain drainb vdd_pin 0 core

* trim pins tied low, code 000
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k

xbyp vdd_pin 0 bypass
xflt drain drainb rfout vdd_pin 0 filter
rload rfout 0 50

.control
set num_threads=1
tran 50p 2.4995u 0 1n
let ipm = i(vmeter)
let ck = v(ck)
let data = v(data)
let pm = v(pm)
let ckd = v(ckd)
set filetype=binary
write model_pm.raw ck data ipm pm ckd
.endc
.end
