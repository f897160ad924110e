mamut-edge drive testbench: switches, combiner, driver and filter from one CKD edge

* supply through its connection
vsupply supply 0 {vdd}
rsupply supply supply_mid 0.2
lsupply supply_mid vdd_pin 1n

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

xsw pm pmb vvdd vgnd vdd_pin 0 switches
xcomb ckd nandb delay2 vvdd vgnd vdd_pin 0 combiner
xdrv nandb delay2 ckd sela selb drvg drvgb mid midb drain drainb tail vdd_pin 0 driver

* path A enabled, today's polarity
rsela vdd_pin sela 1k
rselb selb 0 1k
xtrim trim0 trim1 trim2 tail vdd_pin 0 trim

* trim pins tied low, code 000
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k

xflt drain drainb rfout vdd_pin 0 filter
rload rfout 0 50

.control
set num_threads=1
save v(ckd) v(nandb) v(drvg) v(drain) v(rfout) v(vvdd) v(vgnd) v(vdd_pin) v(mid) i(vsupply)
tran 1p 32n 0 2p

let out_abs = abs(v(rfout))
let sag = v(vdd_pin) - v(vvdd)
let switch_dg_v = abs(v(mid) - v(drvg))
let cascode_ds_v = abs(v(drain) - v(mid))
let cascode_dg_v = abs(v(drain) - v(vdd_pin))
let cascode_gs_v = abs(v(vdd_pin) - v(mid))

let vdd_dc = v(vdd_pin)[0]
let half = vdd_dc / 2
let high = 0.9 * vdd_dc

* edges
meas tran t_ckd when v(ckd)=half rise=1
meas tran t_nandb_fall when v(nandb)=half fall=1
meas tran t_nandb_rise when v(nandb)=half rise=1 from=t_nandb_fall
meas tran t_leave when v(nandb)=high fall=1
meas tran t_back when v(nandb)=high rise=1 from=t_leave
let t_stop = t_ckd + 3n
meas tran drvg_peak max v(drvg) from=t_ckd to=t_stop
let drvg_half = drvg_peak / 2
meas tran t_drvg_rise when v(drvg)=drvg_half rise=1 from=t_ckd
meas tran t_drvg_fall when v(drvg)=drvg_half fall=1 from=t_drvg_rise
meas tran drvg_early max v(drvg) from=1n to=t_ckd

* output
let t_window = t_ckd + 10n
meas tran out_max max v(rfout) from=t_ckd to=t_window
meas tran out_min min v(rfout) from=t_ckd to=t_window
let out_window = out_abs * (time ge t_ckd) * (time le t_window)
let t_peak = vecmax(time * (out_window ge vecmax(out_window)))
let t_tail = t_peak + 2n
let t_end = t_ckd + 30n
meas tran tail_max max v(rfout) from=t_tail to=t_end
meas tran tail_min min v(rfout) from=t_tail to=t_end

* rails while nandb switches
let t_settle = t_back + 100p
meas tran vvdd_sag max sag from=t_leave to=t_settle
meas tran vgnd_lift max v(vgnd) from=t_leave to=t_settle

* device stress, thin switch and thick cascode
meas tran switch_ds max v(mid) from=t_ckd to=t_end
meas tran switch_dg max switch_dg_v from=t_ckd to=t_end
meas tran switch_gs max v(drvg) from=t_ckd to=t_end
meas tran cascode_ds max cascode_ds_v from=t_ckd to=t_end
meas tran cascode_dg max cascode_dg_v from=t_ckd to=t_end
meas tran cascode_gs max cascode_gs_v from=t_ckd to=t_end
meas tran cascode_db max v(drain) from=t_ckd to=t_end

* energy from 0.1 ns before the wake, net of the quiescent current
meas tran i_quiet avg i(vsupply) from=0.2n to=0.9n
meas tran q_total integ i(vsupply) from=0.9n to=30.9n

let ckd_to_nandb_ps = (t_nandb_fall - t_ckd) * 1e12
let nandb_width_ps = (t_nandb_rise - t_nandb_fall) * 1e12
let drvg_width_ps = (t_drvg_fall - t_drvg_rise) * 1e12
let drvg_peak_pct = 100 * drvg_peak / vdd_dc
let ckd_to_drvg_ps = ((t_drvg_rise + t_drvg_fall) / 2 - t_ckd) * 1e12
let nandb_to_drvg_ps = ((t_drvg_rise + t_drvg_fall) / 2 - t_nandb_fall) * 1e12
let drvg_early_pct = 100 * drvg_early / vdd_dc
let ckd_to_peak_ns = (t_peak - t_ckd) * 1e9
let vpp = out_max - out_min
let tail_vpp = tail_max - tail_min
let rail_bounce_pct = 100 * (vvdd_sag + vgnd_lift + abs(vvdd_sag - vgnd_lift)) / (2 * vdd_dc)
let switch_pair = (switch_ds + switch_dg + abs(switch_ds - switch_dg)) / 2
let switch_stress_v = (switch_pair + switch_gs + abs(switch_pair - switch_gs)) / 2
let cascode_pair = (cascode_ds + cascode_dg + abs(cascode_ds - cascode_dg)) / 2
let cascode_other = (cascode_gs + cascode_db + abs(cascode_gs - cascode_db)) / 2
let cascode_stress_v = (cascode_pair + cascode_other + abs(cascode_pair - cascode_other)) / 2
let energy_pj = -vdd_dc * (q_total - i_quiet * 30n) * 1e12

if t_nandb_fall < t_ckd or drvg_peak < half
  echo "error: no drive pulse after the CKD edge"
  quit 1
end

echo "ckd_to_nandb_ps = $&ckd_to_nandb_ps"
echo "nandb_width_ps = $&nandb_width_ps"
echo "drvg_width_ps = $&drvg_width_ps"
echo "drvg_peak_pct = $&drvg_peak_pct"
echo "drvg_early_pct = $&drvg_early_pct"
echo "nandb_to_drvg_ps = $&nandb_to_drvg_ps"
echo "ckd_to_drvg_ps = $&ckd_to_drvg_ps"
echo "ckd_to_peak_ns = $&ckd_to_peak_ns"
echo "vpp = $&vpp"
echo "tail_vpp = $&tail_vpp"
echo "rail_bounce_pct = $&rail_bounce_pct"
echo "switch_stress_v = $&switch_stress_v"
echo "cascode_stress_v = $&cascode_stress_v"
echo "energy_pj = $&energy_pj"
.endc
.end
