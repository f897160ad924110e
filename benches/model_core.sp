mamut-edge model run: the core driving the ladder, woken by the power manager, one polarity
.include @HEADER@
.include @NETLIST@

* supply through its connection, bypassed as in the macro
vsupply supply 0 {vdd}
rsupply supply supply_mid 0.2
lsupply supply_mid vdd_pin 1n
xbyp vdd_pin 0 bypass

* the power manager shares the supply connection and is metered out
vmeter vdd_pin vdd_pm 0
vck ck_source 0 pwl(0 0 60n 0 60.1n {vdd})
rck ck_source ck 50
vdata data_source 0 {vdd}
rdata data_source data 50
vpol pol_source 0 {@POL@}
rpol pol_source pol 50
xpm ck data pol wake pm pmb ckd done sela selb vdd_pm 0 pm

xcore pm pmb ckd sela selb trim0 trim1 trim2 drain drainb vdd_pin 0 core

* trim pins, each driven to the bench's level through 1k
* The sources are in Norton form, 1k to ground and level/1k into the pin, so that code 000 solves as the
* pins tied low did. A source behind the resistor adds nodes, which moved the code-000 core energy by
* 0.01% in the tt schematic run.
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
itrim0 0 trim0 {@TRIM0@ / 1k}
itrim1 0 trim1 {@TRIM1@ / 1k}
itrim2 0 trim2 {@TRIM2@ / 1k}

* current from the transformer's secondary into the ladder
xdrains drain drainb sec_core vdd_pin 0 drains
vdrive sec_core sec 0
xladder sec rfout 0 ladder
rload rfout 0 50

.control
set num_threads=1
tran 20p 260n
let icore = -i(vsupply) - i(vmeter)
let idrive = i(vdrive)
let ck = v(ck)
let ckd = v(ckd)
let rfout = v(rfout)
set filetype=binary
write @RUN@.raw icore idrive ck ckd rfout
.endc
.end
