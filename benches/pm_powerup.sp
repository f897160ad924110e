pm_powerup: the whole macro powered up from 0 V in each flip-flop state, without a clock edge
.include $ROOT/spice/mamut_edge.sp

.param ck_high=0 data_high=0 pull_wake=0 push_master=0 ramp=2n

* supply ramped from 0 through its connection
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply supply_mid 0.2
lsupply supply_mid vdd_pin 1n

* clock and data held from 50 ohm, following the supply
vck ck_source 0 pwl(0 0 {ramp} {ck_high*vdd})
rck ck_source ck 50
vdata data_source 0 pwl(0 0 {ramp} {data_high*vdd})
rdata data_source data 50

xdut ck data trim0 trim1 trim2 rfout vdd_pin 0 mamut_edge

* trim pins tied low, code 000
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k

rload rfout 0 50

* the latch states are steered during the first half of the ramp, then released
ipull_wake xdut.xpm.wake_bar 0 pwl(0 {pull_wake*50u} {ramp/2} {pull_wake*50u} {ramp/2+10p} 0)
ipush_master 0 xdut.xpm.master_in pwl(0 {push_master*50u} {ramp/2} {push_master*50u} {ramp/2+10p} 0)

.control
set num_threads=1
save vdd_pin xdut.pm xdut.ckd xdut.xcore.drvg

* clock level, data level, wake_bar pulled low, master pushed high, ramp in ns
let cases = vector(70)
let cases[0] = 0
let cases[1] = 0
let cases[2] = 0
let cases[3] = 0
let cases[4] = 2
let cases[5] = 0
let cases[6] = 1
let cases[7] = 0
let cases[8] = 0
let cases[9] = 2
let cases[10] = 1
let cases[11] = 0
let cases[12] = 0
let cases[13] = 0
let cases[14] = 2
let cases[15] = 1
let cases[16] = 1
let cases[17] = 0
let cases[18] = 0
let cases[19] = 2
let cases[20] = 0
let cases[21] = 0
let cases[22] = 1
let cases[23] = 0
let cases[24] = 2
let cases[25] = 1
let cases[26] = 0
let cases[27] = 0
let cases[28] = 1
let cases[29] = 2
let cases[30] = 1
let cases[31] = 0
let cases[32] = 1
let cases[33] = 0
let cases[34] = 2
let cases[35] = 0
let cases[36] = 0
let cases[37] = 0
let cases[38] = 0
let cases[39] = 10
let cases[40] = 0
let cases[41] = 1
let cases[42] = 0
let cases[43] = 0
let cases[44] = 10
let cases[45] = 1
let cases[46] = 0
let cases[47] = 0
let cases[48] = 0
let cases[49] = 10
let cases[50] = 1
let cases[51] = 1
let cases[52] = 0
let cases[53] = 0
let cases[54] = 10
let cases[55] = 0
let cases[56] = 0
let cases[57] = 1
let cases[58] = 0
let cases[59] = 10
let cases[60] = 1
let cases[61] = 0
let cases[62] = 0
let cases[63] = 1
let cases[64] = 10
let cases[65] = 1
let cases[66] = 0
let cases[67] = 1
let cases[68] = 0
let cases[69] = 10
let count = 14
let worst_pulses = 0
let worst_sleep_ns = 0
let errors = 0
let k = 0
while k < count
  let j = 5*k
  let ck_now = cases[j]
  let data_now = cases[j+1]
  let pull_now = cases[j+2]
  let push_now = cases[j+3]
  let ramp_now = cases[j+4]*1e-9
  alterparam ck_high = $&ck_now
  alterparam data_high = $&data_now
  alterparam pull_wake = $&pull_now
  alterparam push_master = $&push_now
  alterparam ramp = $&ramp_now
  reset
  tran 5p 40n
  meas tran vd find v(vdd_pin) at=39n
  let half = vd/2
  let n = length(time) - 1
  let m = n - 1
  let later = time[1,$&n]
  let drvg_up = v(xdut.xcore.drvg) gt half
  let pulses = mean((drvg_up[1,$&n] - drvg_up[0,$&m]) gt 0.5)*n
  let pm_up = v(xdut.pm) gt half
  let tsleep = vecmax(((pm_up[1,$&n] - pm_up[0,$&m]) gt 0.5)*later)
  if tsleep < ramp_now
    let tsleep = ramp_now
  end
  meas tran ckd_late max v(xdut.ckd) from=20n to=40n
  meas tran pm_late min v(xdut.pm) from=20n to=40n
  meas tran drvg_late max v(xdut.xcore.drvg) from=20n to=40n
  let asleep = 1
  if pm_late < 0.9*vd
    let asleep = 0
  end
  if ckd_late > 0.1*vd
    let asleep = 0
  end
  if drvg_late > 0.1*vd
    let asleep = 0
  end
  if asleep = 0
    let errors = errors + 1
  end
  if pulses > 1.5
    let errors = errors + 1
  end
  if pulses > worst_pulses
    let worst_pulses = pulses
  end
  if tsleep*1e9 > worst_sleep_ns
    let worst_sleep_ns = tsleep*1e9
  end
  echo "case $&k: CK $&ck_now DATA $&data_now wake pulled $&pull_now master pushed $&push_now, ramp $&ramp_now s: $&pulses pulses, asleep from $&tsleep s"
  let k = k + 1
end

let powerup_pulses = worst_pulses
let powerup_sleep_ns = worst_sleep_ns
let powerup_errors = errors
print powerup_pulses powerup_sleep_ns powerup_errors
.endc
.end
