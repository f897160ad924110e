filter transimpedance from DRAIN current to RFOUT

VSUP VDD 0 {vdd}
* core asleep: PM high, PMB and CKD low
VPM PM_SRC 0 {vdd}
RPM PM_SRC PM 50
VPMB PMB_SRC 0 0
RPMB PMB_SRC PMB 50
VCKD CKD_SRC 0 0
RCKD CKD_SRC CKD 50

XCORE PM PMB CKD VDD 0 trim0 trim1 trim2 DRAIN DRAINB VDD 0 core

* trim pins tied low, code 000
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k

XFLT DRAIN DRAINB RFOUT VDD 0 filter
RLOAD RFOUT 0 50

* drive current leaves DRAIN, as the class-C device draws it
IDRIVE DRAIN 0 DC 0 AC 1

* sleeping core alone, for its own share of the drain capacitance
XCOREC PM PMB CKD VDD 0 trim0 trim1 trim2 DRAINC DRAINBC VDD 0 core
VDRAINC DRAINC 0 DC {vdd} AC 1
VDRAINBC DRAINBC 0 {vdd}

.control
set num_threads=1
save v(rfout) i(vdrainc)
ac lin 3501 1.5e9 8.5e9

let z = abs(v(rfout))
let zpk = vecmax(z)
let fpk = vecmax(frequency * (z ge zpk))
let zdb = db(z)
let edge = db(zpk) - 10
let phase = cph(v(rfout))
let gd = -deriv(phase) / (2 * pi)

let f_low = -1
let f_high = -1
let gd0 = -1
let z0 = -1
let y0 = -1
meas ac f_low when zdb=edge rise=1
meas ac f_high when zdb=edge fall=last
meas ac gd0 find gd at=4e9
meas ac z0 find z at=4e9
let ydrain = imag(-i(vdrainc))
meas ac y0 find ydrain at=4e9

if f_low < 0 or f_high < 0 or gd0 < 0 or z0 < 0 or y0 < 0
  echo "error: a filter measurement found no value"
  quit 1
end

let f_low_ghz = real(f_low) / 1e9
let f_high_ghz = real(f_high) / 1e9
let peak_ghz = real(fpk) / 1e9
let loss = 20 * log10(50 / real(z0))
let delay_ns = real(gd0) * 1e9
let drain_cap_pf = real(y0) / (2 * pi * 4e9) * 1e12
echo "zt_peak_ohm = $&zpk"
echo "zt_peak_ghz = $&peak_ghz"
echo "zt_centre_ohm = $&z0"
echo "loss_db = $&loss"
echo "f_low_ghz = $&f_low_ghz"
echo "f_high_ghz = $&f_high_ghz"
echo "group_delay_ns = $&delay_ns"
echo "drain_cap_pf = $&drain_cap_pf"
.endc
.end
