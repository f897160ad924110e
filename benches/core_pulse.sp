mamut-edge core testbench: the drawn core driving the filter from one CKD edge

* the filter and the bypass stay schematics, as in the macro
.include $ROOT/spice/filter.sp
.include $ROOT/spice/bypass.sp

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
vck ck_source 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)
rck ck_source ck_bar 50
xckdp ckd ck_bar vdd_pin vdd_pin sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xckdn ckd ck_bar 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xcore pm pmb ckd sela selb trim0 trim1 trim2 drain drainb vdd_pin 0 core

* path a enabled and path b idle, so the pulse is not inverted; trim pins tied low, code 000
rsela sela vdd_pin 1k
rselb selb 0 1k
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k

xflt drain drainb rfout vdd_pin 0 filter
rload rfout 0 50

.control
set num_threads=1
save v(ckd) v(xcore.nandb) v(xcore.drvga) v(rfout) v(vdd_pin)
tran 1p 12n 0 2p

let vdd_dc = v(vdd_pin)[0]
let half = vdd_dc / 2

meas tran t_ckd when v(ckd)=half rise=1
meas tran t_nandb_fall when v(xcore.nandb)=half fall=1 from=t_ckd
meas tran t_nandb_rise when v(xcore.nandb)=half rise=1 from=t_nandb_fall
let t_stop = t_ckd + 3n
meas tran drvg_peak max v(xcore.drvga) from=t_ckd to=t_stop
let drvg_half = drvg_peak / 2
meas tran t_drvg_rise when v(xcore.drvga)=drvg_half rise=1 from=t_ckd
meas tran t_drvg_fall when v(xcore.drvga)=drvg_half fall=1 from=t_drvg_rise
let t_window = t_ckd + 8n
meas tran out_max max v(rfout) from=t_ckd to=t_window
meas tran out_min min v(rfout) from=t_ckd to=t_window

if drvg_peak < half
  echo "error: no drive pulse after the CKD edge"
  quit 1
end

let nandb_width_ps = (t_nandb_rise - t_nandb_fall) * 1e12
let drvg_width_ps = (t_drvg_fall - t_drvg_rise) * 1e12
let drvg_peak_pct = 100 * drvg_peak / vdd_dc
let vpp = out_max - out_min
echo "nandb_width_ps = $&nandb_width_ps"
echo "drvg_width_ps = $&drvg_width_ps"
echo "drvg_peak_pct = $&drvg_peak_pct"
echo "vpp = $&vpp"
.endc
.end
