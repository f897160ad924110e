pm_tran: power manager and switches with the combiner, bits 0 1 1 0 at 1 Mb/s, then asleep with CK low and high

* separate supplies for each block's charge
vpm vdd_pm 0 {vdd}
vsw vdd_sw 0 {vdd}
vld vdd_load 0 {vdd}

* clock and data from 50 ohm with 100 ps edges, data changing on the falling clock edge
vck ck_source 0 pwl(0 0 0.5u 0 0.5001u {vdd} 1u {vdd} 1.0001u 0
+ 1.5u 0 1.5001u {vdd} 2u {vdd} 2.0001u 0
+ 2.5u 0 2.5001u {vdd} 3u {vdd} 3.0001u 0
+ 3.5u 0 3.5001u {vdd} 4u {vdd} 4.0001u 0
+ 8.5u 0 8.5001u {vdd})
rck ck_source CK 50
vdata data_source 0 pwl(0 0 1u 0 1.0001u {vdd} 3u {vdd} 3.0001u 0)
rdata data_source DATA 50
vpol pol_source 0 pwl(0 0 2u 0 2.0001u {vdd})
rpol pol_source POL 50

xpm CK DATA POL WAKE PM PMB CKD DONE SELA SELB vdd_pm 0 pm

* path enables loaded as by the driver's two clock gates
xsela_load 0 SELA 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=25.16 ps=50.32
xselb_load 0 SELB 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=25.16 ps=50.32
xsw PM PMB VVDD VGND vdd_sw 0 switches
xcomb CKD NANDB DELAY2 VVDD VGND vdd_load 0 combiner

* driver inputs: the not-CKD inverter and the gating NOR
xckdn ckd_bar CKD 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xckdp ckd_bar CKD vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnorp1 nor_mid ckd_bar vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnorp2 nor_out NANDB nor_mid vdd_load sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnorn1 nor_out NANDB 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnorn2 nor_out ckd_bar 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_ckd CKD 0 5f
cwire_nandb NANDB 0 5f

.control
set num_threads=1
save vdd_pm CK WAKE PM PMB CKD DONE VVDD VGND SELA SELB i(vpm) i(vsw)
tran 10p 12.5u 0 1n

let vd = v(vdd_pm)[0]
let half = vd/2
let top = 0.95*vd
let bottom = 0.05*vd
let failed = 0

* asleep with the clock low, then high
meas tran ipm_low avg i(vpm) from=6u to=8u
meas tran isw_low avg i(vsw) from=6u to=8u
meas tran ipm_high avg i(vpm) from=10.5u to=12.5u
meas tran isw_high avg i(vsw) from=10.5u to=12.5u

let edges = vector(2)
let edges[0] = 1.5e-6
let edges[1] = 2.5e-6
let k = 0
while k < 2
  let t0 = edges[k] - 1n
  let t1 = edges[k] + 30n
  let tck = -1
  let tpm = -1
  let tckd = -1
  let tckdf = -1
  let tdone = -1
  let tsel = -1
  meas tran tck when v(CK)=half rise=1 from=t0
  meas tran tpm when v(PM)=half fall=1 from=t0
  meas tran tckd when v(CKD)=half rise=1 from=t0
  meas tran tckdf when v(CKD)=half fall=1 from=t0
  meas tran tdone when v(DONE)=half rise=1 from=t0

* the second edge turns the enables over, from path A to path B
  if k = 1
    meas tran tsel when v(SELB)=top rise=1 from=t0
    meas tran selb_end find v(SELB) at=tckd
    meas tran sela_end find v(SELA) at=tckd
    if selb_end < top | sela_end > bottom
      let failed = 1
    end
  else
    let tsel = tck
  end
  if tck < 0 | tpm < 0 | tckd < 0 | tckdf < 0 | tdone < 0 | tsel < 0
    let failed = 1
  end

* settling: the last moment outside the 5% band before CKD, or PM where neither rail left it
  let tset = tpm
  meas tran vvmin min v(VVDD) from=tck to=tckd
  meas tran vgmax max v(VGND) from=tck to=tckd
  if vvmin < top
    let tv = -1
    meas tran tv when v(VVDD)=top rise=last from=tck to=tckd
    if tv > tset
      let tset = tv
    end
  end
  if vgmax > bottom
    let tg = -1
    meas tran tg when v(VGND)=bottom fall=last from=tck to=tckd
    if tg > tset
      let tset = tg
    end
  end
  meas tran vvend find v(VVDD) at=tckd
  meas tran vgend find v(VGND) at=tckd
  if vvend < top | vgend > bottom
    let tset = tckd
  end

  meas tran qpm integ i(vpm) from=t0 to=t1
  meas tran qsw integ i(vsw) from=t0 to=t1

  let ck_to_pm_ps = (tpm - tck)*1e12
  let pm_to_ckd_ps = (tckd - tpm)*1e12
  let ck_to_ckd_ps = (tckd - tck)*1e12
  let settle_ps = (tset - tpm)*1e12
  let margin_ps = (tckd - tset)*1e12
  let ckd_high_ps = (tckdf - tckd)*1e12
  let ckd_to_done_ps = (tdone - tckd)*1e12
  let enable_margin_ps = (tckd - tsel)*1e12
  let pm_energy_pj = -(qpm - ipm_low*(t1 - t0))*vd*1e12
  let switch_energy_pj = -(qsw - isw_low*(t1 - t0))*vd*1e12
  print ck_to_pm_ps pm_to_ckd_ps ck_to_ckd_ps settle_ps margin_ps ckd_high_ps ckd_to_done_ps enable_margin_ps pm_energy_pj switch_energy_pj
  let k = k + 1
end

let pm_sleep_na = -ipm_low*1e9
if -ipm_high*1e9 > pm_sleep_na
  let pm_sleep_na = -ipm_high*1e9
end
let switch_sleep_na = -isw_low*1e9
if -isw_high*1e9 > switch_sleep_na
  let switch_sleep_na = -isw_high*1e9
end
print pm_sleep_na switch_sleep_na

if failed = 1
  echo "error: a crossing was not found"
  quit 1
end
.endc
.end
