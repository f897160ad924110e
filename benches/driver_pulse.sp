driver and filter, one drive pulse into 50 ohm

* NANDB width follows the combiner budget at each corner, keyed by its supply
.param nandb_width = {vdd < 1.7 ? 140p : (vdd > 1.9 ? 55p : 80p)}

* supply pin feed
VSUP VEXT 0 {vdd}
LSUP VEXT VPIN 1n
RSUP VPIN VDD 0.2

VCKD CKD_SRC 0 {vdd}
RCKD CKD_SRC CKD 50
VNANDB NANDB_SRC 0 PULSE({vdd} 0 2n 40p 40p {nandb_width - 40p} 200n)
RNANDB NANDB_SRC NANDB 50

XDRV NANDB CKD DRVG DRAIN FOUT VDD 0 driver
XFLT DRAIN FOUT RFOUT VDD 0 filter
RLOAD RFOUT 0 50

.control
set num_threads=1
save v(rfout) v(drain) v(drvg) v(nandb) v(xdrv.mid) v(vdd) i(vsup)
tran 1p 32n 0 2p

* timing and swing
let t_nandb = -1
let drvg_peak = -1
meas tran t_nandb when v(nandb)={vdd/2} fall=1
meas tran drvg_peak max v(drvg) from=1.9n to=4n
let half = drvg_peak / 2
let t_rise = -1
let t_fall = -1
meas tran t_rise when v(drvg)=half rise=1 from=1.9n
meas tran t_fall when v(drvg)=half fall=1 from=1.9n
if t_nandb < 0 or drvg_peak < 0.2 or t_rise < 0 or t_fall < t_rise
  echo "error: no drive pulse found on DRVG"
  quit 1
end

let window = (time ge 1.9e-9) and (time le 11.9e-9)
let out = v(rfout) * window
let vpp = vecmax(out) - vecmin(out)
let rectified = abs(out)
let t_peak = vecmax(time * (rectified ge vecmax(rectified)))
let nandb_to_peak_ns = (t_peak - t_nandb) * 1e9
let drvg_width_ps = (t_fall - t_rise) * 1e12
let nandb_to_drvg_ps = ((t_rise + t_fall) / 2 - t_nandb) * 1e12

* device stress
let drain_peak_v = vecmax(v(drain))
let drain_min_v = vecmin(v(drain))
let sw_vds = vecmax(abs(v(xdrv.mid)))
let sw_vdg = vecmax(abs(v(xdrv.mid) - v(drvg)))
let cas_vds = vecmax(abs(v(drain) - v(xdrv.mid)))
let cas_vdg = vecmax(abs(v(drain) - v(vdd)))
let supply_peak_v = vecmax(v(vdd))
let drvg_max_v = vecmax(v(drvg))

* energy net of the quiescent current
let i_quiet = -1
let q_total = -1
meas tran i_quiet avg i(vsup) from=1.0n to=1.9n
meas tran q_total integ i(vsup) from=1.9n to=31.9n
let energy_pj = -{vdd} * (q_total - i_quiet * 30e-9) * 1e12
let quiet_na = -i_quiet * 1e9

echo "vpp = $&vpp"
echo "nandb_to_peak_ns = $&nandb_to_peak_ns"
echo "nandb_to_drvg_ps = $&nandb_to_drvg_ps"
echo "drvg_width_ps = $&drvg_width_ps"
echo "drvg_max_v = $&drvg_max_v"
echo "drain_peak_v = $&drain_peak_v"
echo "drain_min_v = $&drain_min_v"
echo "switch_vds_peak_v = $&sw_vds"
echo "switch_vdg_peak_v = $&sw_vdg"
echo "cascode_vds_peak_v = $&cas_vds"
echo "cascode_vdg_peak_v = $&cas_vdg"
echo "supply_peak_v = $&supply_peak_v"
echo "energy_pj = $&energy_pj"
echo "quiescent_na = $&quiet_na"

* spectrum over 10 ns from the drive
* direct transform on a 10 MHz grid, since spec cannot step finer than the window allows
tran 1p 11.9e-9 1.9e-9 2p
linearize v(rfout)
let count = 601
let freq = vector(count) * 10e6 + 1.5e9
let level = freq * 0
let k = 0
while k < count
  let re = mean(v(rfout) * cos(2 * pi * freq[k] * time))
  let im = mean(v(rfout) * sin(2 * pi * freq[k] * time))
  let level[k] = sqrt(re * re + im * im)
  let k = k + 1
end
let inside = level ge (vecmax(level) / sqrt(10))
let band_low_ghz = vecmin(freq * inside + 1e12 * (1 - inside)) / 1e9
let band_high_ghz = vecmax(freq * inside) / 1e9
let band_width_ghz = band_high_ghz - band_low_ghz
echo "band_low_ghz = $&band_low_ghz"
echo "band_high_ghz = $&band_high_ghz"
echo "band_width_ghz = $&band_width_ghz"
.endc
.end
