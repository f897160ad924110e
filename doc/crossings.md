# Crossings

Each block's shortest testbench was run once at the crossings of the specification's ranges,
outside CI, by `make crossings` (`signoff sim crossings/crossings.toml BENCH --corner CORNER`
for each bench and corner, with the extracted core and the other blocks' schematics). This file is
written by crossings/table.py from those runs. A row is judged by `signoff sim` against the specification's limits and the project's rows.
`signoff sim` also prints rows that the specification sets at one corner only (energy at tt, the
stretch swing at tt), so a miss of those at a crossing binds nothing.

| corner | process, supply, temperature, res and cap |
|---|---|
| ff_low_hot | ff, 1.62 V, 70 C, low |
| sf | sf, 1.8 V, 27 C, nominal |
| fs | fs, 1.8 V, 27 C, nominal |
| ss_cap_low | ss, 1.62 V, 0 C, low |
| ff_cap_high | ff, 1.98 V, 70 C, high |

## Rows

| corner | row | state | figure |
|---|---|---|---|
| ff_cap_high | swing | met | 1.05652 V (at least 0.8) |
| ff_cap_high | band_low | met | 3.16934 GHz (at least 3.1) |
| ff_cap_high | band_high | met | 4.62277 GHz (at most 5) |
| ff_cap_high | band_width | met | 1.43688 GHz (at least 0.5) |
| ff_cap_high | energy | met | 75.7054 pJ (at most 80) |
| ff_cap_high | delay | met | 1.36445 ns (at most 2) |
| ff_cap_high | rail_settling | met | 220.926 ps (at least 100) |
| ff_cap_high | swing_typical | missed | 1.05652 V (at least 1.2) |
| ff_cap_high | rail_bounce | met | 4.34164 % (at most 5) |
| ff_cap_high | device_stress | met | 1.85162 V (at most 1.98) |
| ff_cap_high | gated_drive | met | 5.18961e-05 % (at most 10) |
| ff_cap_high | cascode_stress | met | 3.62318 V (at most 5) |
| ff_cap_high | supply_dip | met | 4.96013 % (at most 10) |
| ff_cap_high | supply_overshoot | met | 3.45394 % (at most 5) |
| ff_low_hot | swing | missed | 0.0823165 V (at least 0.8) |
| ff_low_hot | band_low | met | 3.48719 GHz (at least 3.1) |
| ff_low_hot | band_high | met | 4.98633 GHz (at most 5) |
| ff_low_hot | band_width | met | 1.44854 GHz (at least 0.5) |
| ff_low_hot | energy | met | 32.1009 pJ (at most 80) |
| ff_low_hot | delay | met | 1.42227 ns (at most 2) |
| ff_low_hot | rail_settling | met | 108.012 ps (at least 100) |
| ff_low_hot | swing_typical | missed | 0.0823165 V (at least 1.2) |
| ff_low_hot | rail_bounce | met | 4.29983 % (at most 5) |
| ff_low_hot | device_stress | met | 1.48645 V (at most 1.98) |
| ff_low_hot | gated_drive | met | 1.08688e-05 % (at most 10) |
| ff_low_hot | cascode_stress | met | 2.14086 V (at most 5) |
| ff_low_hot | supply_dip | met | 2.80268 % (at most 10) |
| ff_low_hot | supply_overshoot | met | 2.11498 % (at most 5) |
| fs | swing | met | 1.07348 V (at least 0.8) |
| fs | band_low | met | 3.31053 GHz (at least 3.1) |
| fs | band_high | met | 4.83223 GHz (at most 5) |
| fs | band_width | met | 1.51339 GHz (at least 0.5) |
| fs | energy | met | 65.7802 pJ (at most 80) |
| fs | delay | met | 1.40039 ns (at most 2) |
| fs | rail_settling | met | 191.235 ps (at least 100) |
| fs | swing_typical | missed | 1.07348 V (at least 1.2) |
| fs | rail_bounce | met | 3.91819 % (at most 5) |
| fs | device_stress | met | 1.81789 V (at most 1.98) |
| fs | gated_drive | met | 4.33176e-05 % (at most 10) |
| fs | cascode_stress | met | 3.42404 V (at most 5) |
| fs | supply_dip | met | 5.18685 % (at most 10) |
| fs | supply_overshoot | met | 3.63411 % (at most 5) |
| sf | swing | met | 1.29812 V (at least 0.8) |
| sf | band_low | met | 3.29942 GHz (at least 3.1) |
| sf | band_high | met | 4.69343 GHz (at most 5) |
| sf | band_width | met | 1.37931 GHz (at least 0.5) |
| sf | energy | met | 73.0355 pJ (at most 80) |
| sf | delay | met | 1.46534 ns (at most 2) |
| sf | rail_settling | met | 212.569 ps (at least 100) |
| sf | swing_typical | met | 1.29812 V (at least 1.2) |
| sf | rail_bounce | met | 3.99173 % (at most 5) |
| sf | device_stress | met | 1.77019 V (at most 1.98) |
| sf | gated_drive | met | 3.67942e-05 % (at most 10) |
| sf | cascode_stress | met | 3.79485 V (at most 5) |
| sf | supply_dip | met | 5.86116 % (at most 10) |
| sf | supply_overshoot | met | 4.06203 % (at most 5) |
| ss_cap_low | swing | met | 1.04386 V (at least 0.8) |
| ss_cap_low | band_low | met | 3.46093 GHz (at least 3.1) |
| ss_cap_low | band_high | met | 4.97288 GHz (at most 5) |
| ss_cap_low | band_width | met | 1.49002 GHz (at least 0.5) |
| ss_cap_low | energy | met | 62.3074 pJ (at most 80) |
| ss_cap_low | delay | met | 1.67687 ns (at most 2) |
| ss_cap_low | rail_settling | met | 211.26 ps (at least 100) |
| ss_cap_low | swing_typical | missed | 1.04386 V (at least 1.2) |
| ss_cap_low | rail_bounce | met | 3.4716 % (at most 5) |
| ss_cap_low | device_stress | met | 1.68574 V (at most 1.98) |
| ss_cap_low | gated_drive | met | 5.21274e-06 % (at most 10) |
| ss_cap_low | cascode_stress | met | 3.19987 V (at most 5) |
| ss_cap_low | supply_dip | met | 5.9638 % (at most 10) |
| ss_cap_low | supply_overshoot | met | 4.31146 % (at most 5) |
| ff_cap_high | sleep_current | met | 0.0708756 uA (at most 1) |
| ff_low_hot | sleep_current | met | 0.0559974 uA (at most 1) |
| fs | sleep_current | met | 0.0280535 uA (at most 1) |
| sf | sleep_current | met | 0.020261 uA (at most 1) |
| ss_cap_low | sleep_current | met | 0.0246286 uA (at most 1) |

## Figures

| corner | bench | figures |
|---|---|---|
| ff_cap_high | filter | f_low=3.2345e+09, f_high=4.7927e+09, gd0=6.0836e-10, z0=15.509, y0=0.11709, zt_peak_ohm=16.321, zt_peak_ghz=4.144, zt_centre_ohm=15.509, loss_db=10.168, f_low_ghz=3.2345, f_high_ghz=4.7927, group_delay_ns=0.60836, drain_cap_pf=4.6589 |
| ff_low_hot | filter | f_low=3.552e+09, f_high=5.128e+09, gd0=6.5798e-10, z0=15.285, y0=0.1176, zt_peak_ohm=17.4, zt_peak_ghz=4.276, zt_centre_ohm=15.285, loss_db=10.294, f_low_ghz=3.552, f_high_ghz=5.128, group_delay_ns=0.65798, drain_cap_pf=4.6792 |
| fs | filter | f_low=3.3531e+09, f_high=5.0105e+09, gd0=5.775e-10, z0=14.04, y0=0.11664, zt_peak_ohm=14.851, zt_peak_ghz=4.198, zt_centre_ohm=14.04, loss_db=11.032, f_low_ghz=3.3531, f_high_ghz=5.0105, group_delay_ns=0.5775, drain_cap_pf=4.6411 |
| sf | filter | f_low=3.4155e+09, f_high=4.9745e+09, gd0=5.8043e-10, z0=15.456, y0=0.11331, zt_peak_ohm=17.594, zt_peak_ghz=4.274, zt_centre_ohm=15.457, loss_db=10.197, f_low_ghz=3.4155, f_high_ghz=4.9745, group_delay_ns=0.58043, drain_cap_pf=4.5084 |
| ss_cap_low | filter | f_low=3.5399e+09, f_high=5.2186e+09, gd0=6.1755e-10, z0=13.42, y0=0.11357, zt_peak_ohm=15.59, zt_peak_ghz=4.322, zt_centre_ohm=13.42, loss_db=11.425, f_low_ghz=3.5399, f_high_ghz=5.2186, group_delay_ns=0.61755, drain_cap_pf=4.5188 |
| ff_cap_high | pulse | vpp=1.0565, band_low_ghz=3.1693, band_high_ghz=4.6228, band_width_ghz=1.4369, energy_pj=75.705, delay_ns=1.3644, rail_margin_ps=220.93, rail_bounce_pct=4.3416, drain_peak_v=3.6232, stress_peak_v=1.8516, cascode_peak_v=3.6232, drvg_early_pct=5.1896e-05, supply_dip_pct=4.9601, supply_overshoot_pct=3.4539, nandb_width_ps=85.58, drvg_width_ps=71.026, sleep_ua=0.17358 |
| ff_low_hot | pulse | vpp=0.082317, band_low_ghz=3.4872, band_high_ghz=4.9863, band_width_ghz=1.4485, energy_pj=32.101, delay_ns=1.4223, rail_margin_ps=108.01, rail_bounce_pct=4.2998, drain_peak_v=2.1409, stress_peak_v=1.4865, cascode_peak_v=2.1409, drvg_early_pct=1.0869e-05, supply_dip_pct=2.8027, supply_overshoot_pct=2.115, nandb_width_ps=111.45, drvg_width_ps=73.803, sleep_ua=0.16245 |
| fs | pulse | vpp=1.0735, band_low_ghz=3.3105, band_high_ghz=4.8322, band_width_ghz=1.5134, energy_pj=65.78, delay_ns=1.4004, rail_margin_ps=191.24, rail_bounce_pct=3.9182, drain_peak_v=3.424, stress_peak_v=1.8179, cascode_peak_v=3.424, drvg_early_pct=4.3318e-05, supply_dip_pct=5.1868, supply_overshoot_pct=3.6341, nandb_width_ps=110.04, drvg_width_ps=103, sleep_ua=0.14799 |
| sf | pulse | vpp=1.2981, band_low_ghz=3.2994, band_high_ghz=4.6934, band_width_ghz=1.3793, energy_pj=73.035, delay_ns=1.4653, rail_margin_ps=212.57, rail_bounce_pct=3.9917, drain_peak_v=3.7948, stress_peak_v=1.7702, cascode_peak_v=3.7948, drvg_early_pct=3.6794e-05, supply_dip_pct=5.8612, supply_overshoot_pct=4.062, nandb_width_ps=129.46, drvg_width_ps=103.49, sleep_ua=0.11168 |
| ss_cap_low | pulse | vpp=1.0439, band_low_ghz=3.4609, band_high_ghz=4.9729, band_width_ghz=1.49, energy_pj=62.307, delay_ns=1.6769, rail_margin_ps=211.26, rail_bounce_pct=3.4716, drain_peak_v=3.1999, stress_peak_v=1.6857, cascode_peak_v=3.1999, drvg_early_pct=5.2127e-06, supply_dip_pct=5.9638, supply_overshoot_pct=4.3115, nandb_width_ps=182.56, drvg_width_ps=159.59, sleep_ua=0.13763 |
| ff_cap_high | sleep | current_ua=0.070876 |
| ff_low_hot | sleep | current_ua=0.055997 |
| fs | sleep | current_ua=0.028053 |
| sf | sleep | current_ua=0.020261 |
| ss_cap_low | sleep | current_ua=0.024629 |
