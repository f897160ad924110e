mamut-edge polarity testbench: both drive paths and the transformer ladder, one CKD edge a polarity

* supply through its connection, bypassed as in the macro
vsupply supply 0 {vdd}
rsupply supply supply_mid 0.2
lsupply supply_mid vdd_pin 1n
xbyp vdd_pin 0 bypass

* wake, then CKD from an inverter like the power manager's
vpm pm_source 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
rpm pm_source pm 50
vpmb pmb_source 0 pwl(0 0 1n 0 1.1n {vdd})
rpmb pmb_source pmb 50
vck ck_source 0 pwl(0 {vdd} 1.5n {vdd} 1.6n 0)
rck ck_source ck_bar 50
xckdp ckd ck_bar vdd_pin vdd_pin sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xckdn ckd ck_bar 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwckd ckd 0 20f

* path enables from static levels, POL low first
.param pol=0 coupling=0.75 halves=0.5625
vsela sela_level 0 {(1 - pol) * vdd}
vselb selb_level 0 {pol * vdd}
rsela sela_level sela 1k
rselb selb_level selb 1k

xsw pm pmb vvdd vgnd vdd_pin 0 switches
xcomb ckd nandb delay2 vvdd vgnd vdd_pin 0 combiner
xdrv nandb delay2 ckd sela selb drvga drvgb mida midb draina drainb tail vdd_pin 0 driver
xtrim trim0 trim1 trim2 tail vdd_pin 0 trim

* wiring of the drawn core, 0.4 pF from each drain to VSS and 1.0 pF across the cascode's
* interleaved drain and source columns
cwdraina draina 0 0.4p
cwdrainb drainb 0 0.4p
cwmida draina mida 1.0p
cwmidb drainb midb 1.0p

* trim pins tied low, code 000
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k

xflt draina drainb rfout vdd_pin 0 filter k={coupling} kp={halves}
rload rfout 0 50

.control
set num_threads=1
set filetype=binary
save v(ckd) v(nandb) v(delay2) v(drvga) v(drvgb) v(mida) v(midb) v(draina) v(drainb) v(rfout) v(vdd_pin) i(vsupply) v(xdrv.xpatha.cke) v(xdrv.xpathb.cke) v(xdrv.xpatha.stopb) v(xdrv.xpathb.stopb) v(vvdd) v(vgnd)

tran 2p 100n 0 2p
let isupply = -i(vsupply)
let cke_a = v(xdrv.xpatha.cke)
let cke_b = v(xdrv.xpathb.cke)
let stopb_a = v(xdrv.xpatha.stopb)
let stopb_b = v(xdrv.xpathb.stopb)
write pol_low.raw ckd nandb delay2 drvga drvgb mida midb draina drainb rfout vdd_pin isupply cke_a cke_b stopb_a stopb_b vvdd vgnd

alterparam pol=1
reset
tran 2p 100n 0 2p
let isupply = -i(vsupply)
let cke_a = v(xdrv.xpatha.cke)
let cke_b = v(xdrv.xpathb.cke)
let stopb_a = v(xdrv.xpatha.stopb)
let stopb_b = v(xdrv.xpathb.stopb)
write pol_high.raw ckd nandb delay2 drvga drvgb mida midb draina drainb rfout vdd_pin isupply cke_a cke_b stopb_a stopb_b vvdd vgnd
.endc
.end
