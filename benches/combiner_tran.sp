combiner transient: one NANDB pulse from the DC sleep point

* supply and sleep control
VSUP vdd 0 {vdd}
VPM pm_source 0 pwl(0 {vdd} 300p {vdd} 400p 0 2.5n 0 2.6n {vdd})
RPM pm_source pm 50
VPMB pmb_source 0 pwl(0 0 300p 0 400p {vdd} 2.5n {vdd} 2.6n 0)
RPMB pmb_source pmb 50

* header and footer
XHEAD vvdd_switch pm vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XFOOT vgnd pmb 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
CRAILP vvdd_switch 0 300f
CRAILN vgnd 0 300f
VSENSE vvdd_switch vvdd 0

* ckd from an always-on inverter
VCK ck_source 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 2.7n 0 2.8n {vdd})
RCK ck_source ck_gate 50
XCKN ckd ck_gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCKP ckd ck_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

XDUT ckd nandb vvdd vgnd vdd 0 combiner

* driver nor input with its wire
XNORP1 nor_mid nandb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNORP2 nor_out 0 nor_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNORN1 nor_out nandb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
CNOR nor_out 0 5f
CWIRE nandb 0 15f

.control
set num_threads=1
save v(vdd) v(ckd) v(nandb) v(vvdd_switch) i(vsense)
tran 0.5p 4n

meas tran vsupply find v(vdd) at=0.2n
let half = vsupply/2
let failed = 0

let t_ckd = -1
meas tran t_ckd when v(ckd)=$&half rise=1
let t_fall = -1
meas tran t_fall when v(nandb)=$&half fall=1
let t_rise = -1
meas tran t_rise when v(nandb)=$&half rise=1 from=$&t_fall
if t_ckd < 0
  echo "error: ckd never rose"
  let failed = 1
end
if t_fall < t_ckd
  echo "error: nandb fell before ckd rose, or never fell"
  let failed = 1
end
if t_rise < t_fall
  echo "error: nandb did not return high"
  let failed = 1
end

* charge from vvdd, over the pulse and over the whole wake
let t_start = t_ckd - 50p
let t_stop = t_ckd + 1.2n
meas tran q_pulse integ i(vsense) from=$&t_start to=$&t_stop
meas tran q_wake integ i(vsense) from=0 to=2.5n
meas tran vvdd_low min v(vvdd_switch) from=$&t_ckd to=$&t_stop

if failed = 0
  let nandb_width_ps = 1e12*(t_rise - t_fall)
  let ckd_to_nandb_ps = 1e12*(t_fall - t_ckd)
  let rail_charge_pc = 1e12*q_pulse
  let energy_pj = 1e12*q_wake*vsupply
  let vvdd_droop_pct = 100*(vsupply - vvdd_low)/vsupply
  echo "nandb_width_ps = $&nandb_width_ps"
  echo "ckd_to_nandb_ps = $&ckd_to_nandb_ps"
  echo "rail_charge_pc = $&rail_charge_pc"
  echo "energy_pj = $&energy_pj"
  echo "vvdd_droop_pct = $&vvdd_droop_pct"
end
.endc
.end
