mamut-edge supply testbench: bypass behind the supply connection, two stand-in drain-current pulses

* supply charge of one pulse at ss_hot, the bypass's sizing basis
.param charge = 30p

* drive width range of the corner, keyed by its supply (slow 1.62 V, typical 1.8 V, fast 1.98 V)
.param width_short = {vdd < 1.7 ? 120p : (vdd > 1.9 ? 55p : 85p)}
.param width_long = {vdd < 1.7 ? 170p : (vdd > 1.9 ? 80p : 105p)}

* edges of the first-cut drain current at tt around a 26.5 ps top (95 ps wide), stretched in
* time to the requested width and scaled to the requested charge
.subckt drain_pulse DRAIN VSS width=95p start=2n charge=1p
.param s = {width / 95p}
.param top = {charge / (96.015p * s)}
IPULSE DRAIN VSS pwl(0 0 {start} 0 {start+5p*s} {0.13*top} {start+10p*s} {0.36*top} {start+15p*s} {0.55*top}
+ {start+20p*s} {0.70*top} {start+25p*s} {0.82*top} {start+30p*s} {0.89*top} {start+40p*s} {0.96*top}
+ {start+50p*s} {top} {start+76.5p*s} {top} {start+81.5p*s} {0.98*top} {start+86.5p*s} {0.94*top}
+ {start+91.5p*s} {0.885*top} {start+96.5p*s} {0.80*top} {start+101.5p*s} {0.69*top} {start+106.5p*s} {0.56*top}
+ {start+111.5p*s} {0.42*top} {start+116.5p*s} {0.30*top} {start+121.5p*s} {0.21*top} {start+126.5p*s} {0.15*top}
+ {start+136.5p*s} {0.10*top} {start+146.5p*s} {0.076*top} {start+156.5p*s} {0.053*top} {start+166.5p*s} {0.037*top}
+ {start+176.5p*s} {0.025*top} {start+196.5p*s} {0.008*top} {start+206.5p*s} 0)
.ends drain_pulse

* supply through its connection
vsupply supply 0 {vdd}
rsupply supply supply_mid 0.2
lsupply supply_mid vdd_pin 1n
xbypass vdd_pin 0 bypass

* filter with the sleeping driver as its drain load
vnandb nandb_source 0 {vdd}
rnandb nandb_source nandb 50
vckd ckd_source 0 0
rckd ckd_source ckd 50
xdrv nandb nandb ckd drvg mid drain fout vdd_pin 0 driver
xflt drain fout rfout vdd_pin 0 filter
rload rfout 0 50

* short drive at 2 ns, long drive at 42 ns after the first has rung down
xshort drain 0 drain_pulse width={width_short} start=2n charge={charge}
xlong drain 0 drain_pulse width={width_long} start=42n charge={charge}

* bypass alone on its own supply for its leakage
vleak leak 0 {vdd}
xleak leak 0 bypass

.control
set num_threads=1
save v(vdd_pin) i(vsupply) i(vleak)
tran 5p 72n 0 5p

let base = -1
let low1 = -1
let high1 = -1
let low2 = -1
let high2 = -1
let charge1 = 0
let leak = 0
meas tran base avg v(vdd_pin) from=0.5n to=1.9n
meas tran low1 min v(vdd_pin) from=2n to=32n
meas tran high1 max v(vdd_pin) from=2n to=32n
meas tran low2 min v(vdd_pin) from=42n to=72n
meas tran high2 max v(vdd_pin) from=42n to=72n
meas tran charge1 integ i(vsupply) from=1.9n to=32n
meas tran leak avg i(vleak) from=0.5n to=1.9n
if base < 0 or low1 < 0 or high1 < 0 or low2 < 0 or high2 < 0
  echo "error: a supply measurement found no value"
  quit 1
end

let low = low1
if low2 < low1
  let low = low2
end
let high = high1
if high2 > high1
  let high = high2
end
let supply_dip_pct = 100 * (base - low) / base
let supply_overshoot_pct = 100 * (high - base) / base
let supply_charge_pc = -1e12 * charge1
let bypass_leak_ua = -1e6 * leak
echo "supply_dip_pct = $&supply_dip_pct"
echo "supply_overshoot_pct = $&supply_overshoot_pct"
echo "supply_charge_pc = $&supply_charge_pc"
echo "bypass_leak_ua = $&bypass_leak_ua"
.endc
.end
