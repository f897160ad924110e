mamut-edge drive sleep testbench: driver and filter leakage with the combiner asleep

* driver on its own supply so that its share can be read
vdriver vdd_driver 0 {vdd}
vrest vdd_rest 0 {vdd}

* asleep: PM high, PMB and CKD low
vpm pm_source 0 {vdd}
rpm pm_source pm 50
vpmb pmb_source 0 0
rpmb pmb_source pmb 50
vck ck_source 0 0
rck ck_source ckd 50

xsw pm pmb vvdd vgnd vdd_rest 0 switches
xcomb ckd nandb delay2 vvdd vgnd vdd_rest 0 combiner
xdrv nandb delay2 ckd sela selb drvg drvgb mid midb drain drainb tail vdd_driver 0 driver

* path A enabled, today's polarity
rsela vdd_driver sela 1k
rselb selb 0 1k
xtrim trim0 trim1 trim2 tail vdd_driver 0 trim

* trim pins tied low, code 000
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k

xflt drain drainb rfout vdd_driver 0 filter
rload rfout 0 50

.control
set num_threads=1
save i(vdriver) v(drvg) v(vdd_driver)
tran 1n 3u
meas tran i_driver avg i(vdriver) from=1u to=3u
meas tran drvg_high max v(drvg) from=1u to=3u
let driver_sleep_ua = -i_driver * 1e6
let drvg_sleep_pct = 100 * drvg_high / v(vdd_driver)[0]
echo "driver_sleep_ua = $&driver_sleep_ua"
echo "drvg_sleep_pct = $&drvg_sleep_pct"
.endc
.end
