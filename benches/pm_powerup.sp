pm_powerup: the whole macro powered up from 0 V in each flip-flop state, without a clock edge
.include $ROOT/spice/mamut_edge.sp

.param ck_high=0 data_high=0 pull_wake=0 push_master=0 push_pol=0 ramp=2n

* supply ramped from 0 through its connection
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply supply_mid 0.2
lsupply supply_mid vdd_pin 1n

* clock and data held from 50 ohm, following the supply
vck ck_source 0 pwl(0 0 {ramp} {ck_high*vdd})
rck ck_source ck 50
vdata data_source 0 pwl(0 0 {ramp} {data_high*vdd})
rdata data_source data 50
vpol pol_source 0 0
rpol pol_source pol 50

xdut ck data pol trim0 trim1 trim2 rfout vdd_pin 0 mamut_edge

* trim pins tied low, code 000
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k

rload rfout 0 50

* the latch states are steered during the first half of the ramp, then released
ipull_wake xdut.xpm.wake_bar 0 pwl(0 {pull_wake*50u} {ramp/2} {pull_wake*50u} {ramp/2+10p} 0)
ipush_master 0 xdut.xpm.master_in pwl(0 {push_master*50u} {ramp/2} {push_master*50u} {ramp/2+10p} 0)
* the polarity slave is pushed high (1) or pulled low (-1), and with it the enables
ipush_pol 0 xdut.xpm.pol_slave pwl(0 {push_pol*50u} {ramp/2} {push_pol*50u} {ramp/2+10p} 0)

.control
set num_threads=1
save vdd_pin xdut.pm xdut.ckd xdut.xcore.drvga xdut.xcore.drvgb

* clock level, data level, wake_bar pulled low, master pushed high, polarity slave pushed, ramp in ns
let cases = vector(108)
let cases[0] = 0
let cases[1] = 0
let cases[2] = 0
let cases[3] = 0
let cases[4] = 0
let cases[5] = 2
let cases[6] = 0
let cases[7] = 1
let cases[8] = 0
let cases[9] = 0
let cases[10] = 0
let cases[11] = 2
let cases[12] = 1
let cases[13] = 0
let cases[14] = 0
let cases[15] = 0
let cases[16] = 0
let cases[17] = 2
let cases[18] = 1
let cases[19] = 1
let cases[20] = 0
let cases[21] = 0
let cases[22] = 0
let cases[23] = 2
let cases[24] = 0
let cases[25] = 0
let cases[26] = 1
let cases[27] = 0
let cases[28] = 0
let cases[29] = 2
let cases[30] = 1
let cases[31] = 0
let cases[32] = 0
let cases[33] = 1
let cases[34] = 0
let cases[35] = 2
let cases[36] = 1
let cases[37] = 0
let cases[38] = 1
let cases[39] = 0
let cases[40] = 0
let cases[41] = 2
let cases[42] = 0
let cases[43] = 0
let cases[44] = 0
let cases[45] = 0
let cases[46] = 0
let cases[47] = 10
let cases[48] = 0
let cases[49] = 1
let cases[50] = 0
let cases[51] = 0
let cases[52] = 0
let cases[53] = 10
let cases[54] = 1
let cases[55] = 0
let cases[56] = 0
let cases[57] = 0
let cases[58] = 0
let cases[59] = 10
let cases[60] = 1
let cases[61] = 1
let cases[62] = 0
let cases[63] = 0
let cases[64] = 0
let cases[65] = 10
let cases[66] = 0
let cases[67] = 0
let cases[68] = 1
let cases[69] = 0
let cases[70] = 0
let cases[71] = 10
let cases[72] = 1
let cases[73] = 0
let cases[74] = 0
let cases[75] = 1
let cases[76] = 0
let cases[77] = 10
let cases[78] = 1
let cases[79] = 0
let cases[80] = 1
let cases[81] = 0
let cases[82] = 0
let cases[83] = 10
let cases[84] = 0
let cases[85] = 0
let cases[86] = 0
let cases[87] = 0
let cases[88] = 1
let cases[89] = 2
let cases[90] = 0
let cases[91] = 0
let cases[92] = 0
let cases[93] = 0
let cases[94] = -1
let cases[95] = 2
let cases[96] = 0
let cases[97] = 1
let cases[98] = 1
let cases[99] = 0
let cases[100] = 1
let cases[101] = 2
let cases[102] = 0
let cases[103] = 0
let cases[104] = 0
let cases[105] = 1
let cases[106] = -1
let cases[107] = 2
let count = 18
let worst_pulses = 0
let worst_sleep_ns = 0
let errors = 0
let k = 0
while k < count
  let j = 6*k
  let ck_now = cases[j]
  let data_now = cases[j+1]
  let pull_now = cases[j+2]
  let push_now = cases[j+3]
  let pol_now = cases[j+4]
  let ramp_now = cases[j+5]*1e-9
  alterparam ck_high = $&ck_now
  alterparam data_high = $&data_now
  alterparam pull_wake = $&pull_now
  alterparam push_master = $&push_now
  alterparam push_pol = $&pol_now
  alterparam ramp = $&ramp_now
  reset
  tran 5p 40n 0 20p
  meas tran vd find v(vdd_pin) at=39n
  let half = vd/2
  let n = length(time) - 1
  let m = n - 1
  let later = time[1,$&n]
  let drvga_up = v(xdut.xcore.drvga) gt half
  let drvgb_up = v(xdut.xcore.drvgb) gt half
  let pulses = mean((drvga_up[1,$&n] - drvga_up[0,$&m]) gt 0.5)*n + mean((drvgb_up[1,$&n] - drvgb_up[0,$&m]) gt 0.5)*n
  let pm_up = v(xdut.pm) gt half
  let tsleep = vecmax(((pm_up[1,$&n] - pm_up[0,$&m]) gt 0.5)*later)
  if tsleep < ramp_now
    let tsleep = ramp_now
  end
  meas tran ckd_late max v(xdut.ckd) from=20n to=40n
  meas tran pm_late min v(xdut.pm) from=20n to=40n
  meas tran drvga_late max v(xdut.xcore.drvga) from=20n to=40n
  meas tran drvgb_late max v(xdut.xcore.drvgb) from=20n to=40n
  let asleep = 1
  if pm_late < 0.9*vd
    let asleep = 0
  end
  if ckd_late > 0.1*vd
    let asleep = 0
  end
  if drvga_late > 0.1*vd or drvgb_late > 0.1*vd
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
  echo "case $&k: CK $&ck_now DATA $&data_now wake pulled $&pull_now master pushed $&push_now polarity pushed $&pol_now, ramp $&ramp_now s: $&pulses pulses, asleep from $&tsleep s"
  let k = k + 1
end

let powerup_pulses = worst_pulses
let powerup_sleep_ns = worst_sleep_ns
let powerup_errors = errors
print powerup_pulses powerup_sleep_ns powerup_errors
.endc
.end
