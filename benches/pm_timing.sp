pm_timing: DATA and POL valid only from 150 ps before to 250 ps after each rising CK, CK high for 2 ns

* separate supplies as in pm_tran
vpm vdd_pm 0 {vdd}
vld vdd_load 0 {vdd}

* clock and data from 50 ohm with 100 ps edges, data inverted outside its window
vck ck_source 0 pwl(0 0 9.9500n 0 10.0500n {vdd} 11.9500n {vdd} 12.0500n 0 59.9500n 0 60.0500n {vdd}
+ 61.9500n {vdd} 62.0500n 0 109.9500n 0 110.0500n {vdd} 111.9500n {vdd} 112.0500n 0
+ 159.9500n 0 160.0500n {vdd} 161.9500n {vdd} 162.0500n 0 209.9500n 0 210.0500n {vdd}
+ 211.9500n {vdd} 212.0500n 0 259.9500n 0 260.0500n {vdd} 261.9500n {vdd} 262.0500n 0
+ 309.9500n 0 310.0500n {vdd} 311.9500n {vdd} 312.0500n 0 359.9500n 0 360.0500n {vdd}
+ 361.9500n {vdd} 362.0500n 0 409.9500n 0 410.0500n {vdd} 411.9500n {vdd} 412.0500n 0
+ 459.9500n 0 460.0500n {vdd} 461.9500n {vdd} 462.0500n 0)
rck ck_source CK 50
vdata data_source 0 pwl(0 {0*vdd} 9.8000n {0*vdd} 9.9000n {1*vdd} 10.2000n {1*vdd} 10.3000n {0*vdd}
+ 60.2000n {0*vdd} 60.3000n {1*vdd} 110.2000n {1*vdd} 110.3000n {0*vdd} 159.8000n {0*vdd}
+ 159.9000n {1*vdd} 160.2000n {1*vdd} 160.3000n {0*vdd} 210.2000n {0*vdd}
+ 210.3000n {1*vdd} 259.8000n {1*vdd} 259.9000n {0*vdd} 260.2000n {0*vdd}
+ 260.3000n {1*vdd} 310.2000n {1*vdd} 310.3000n {0*vdd} 360.2000n {0*vdd}
+ 360.3000n {1*vdd} 410.2000n {1*vdd} 410.3000n {0*vdd} 459.8000n {0*vdd}
+ 459.9000n {1*vdd} 460.2000n {1*vdd} 460.3000n {0*vdd})
rdata data_source DATA 50
vpol pol_source 0 pwl(0 {1*vdd} 9.8000n {1*vdd} 9.9000n {0*vdd} 10.2000n {0*vdd} 10.3000n {1*vdd} 60.2000n {1*vdd}
+ 60.3000n {0*vdd} 109.8000n {0*vdd} 109.9000n {1*vdd} 110.2000n {1*vdd} 110.3000n {0*vdd} 160.2000n {0*vdd}
+ 160.3000n {1*vdd} 210.2000n {1*vdd} 210.3000n {0*vdd} 260.2000n {0*vdd} 260.3000n {1*vdd} 309.8000n {1*vdd}
+ 309.9000n {0*vdd} 310.2000n {0*vdd} 310.3000n {1*vdd} 360.2000n {1*vdd} 360.3000n {0*vdd} 409.8000n {0*vdd}
+ 409.9000n {1*vdd} 410.2000n {1*vdd} 410.3000n {0*vdd} 460.2000n {0*vdd} 460.3000n {1*vdd})
rpol pol_source POL 50

xpm CK DATA POL WAKE PM PMB CKD DONE SELA SELB vdd_pm 0 pm
* switches, combiner and driver, with the ladder as the driver's load
xcore PM PMB CKD SELA SELB trim0 trim1 trim2 DRAIN DRAINB vdd_load 0 core

* trim pins tied low, code 000
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k

xflt DRAIN DRAINB RFOUT vdd_load 0 filter
rload RFOUT 0 50

.control
set num_threads=1
save vdd_pm CK PM CKD SELA SELB
tran 5p 510n 0 0.5n

let vd = v(vdd_pm)[0]
let half = vd/2
let bits = vector(10)
let bits[0] = 1
let bits[1] = 0
let bits[2] = 1
let bits[3] = 1
let bits[4] = 0
let bits[5] = 0
let bits[6] = 1
let bits[7] = 0
let bits[8] = 1
let bits[9] = 1
let polarities = vector(10)
let polarities[0] = 0
let polarities[1] = 1
let polarities[2] = 1
let polarities[3] = 0
let polarities[4] = 1
let polarities[5] = 0
let polarities[6] = 0
let polarities[7] = 1
let polarities[8] = 1
let polarities[9] = 0
let n = length(time) - 1
let m = n - 1
let later = time[1,$&n]
let ckd_up = v(CKD) gt half
let ckd_rises = (ckd_up[1,$&n] - ckd_up[0,$&m]) gt 0.5
let pm_up = v(PM) gt half
let pm_rises = (pm_up[1,$&n] - pm_up[0,$&m]) gt 0.5
let errors = 0
let worst_sleep_ns = 0
let k = 0
while k < length(bits)
  let tk = 10n + k*50n
  let inside = (later ge tk - 1n) * (later lt tk + 48n)
  let pulses = mean(ckd_rises*inside)*length(inside)
  if abs(pulses - bits[k]) > 0.5
    let errors = errors + 1
  end
  let tsel = tk + 2n
  meas tran selb_now find v(SELB) at=tsel
  meas tran sela_now find v(SELA) at=tsel
  if abs((selb_now gt half) - polarities[k]) > 0.5 or abs((sela_now gt half) - (1 - polarities[k])) > 0.5
    let errors = errors + 1
  end
  let tsleep = vecmax(pm_rises*inside*later)
  if tsleep > tk
    if (tsleep - tk)*1e9 > worst_sleep_ns
      let worst_sleep_ns = (tsleep - tk)*1e9
    end
  end
  let k = k + 1
end
meas tran pm_end min v(PM) from=505n to=510n
if pm_end < 0.9*vd
  let errors = errors + 1
end

let timing_errors = errors
let ck_to_sleep_ns = worst_sleep_ns
print timing_errors ck_to_sleep_ns
.endc
.end
