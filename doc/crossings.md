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
| ff_cap_high | drive_height | met | 102.499 % (at least 97) |
| ff_cap_high | switch_drain_source | met | 1.78773 V (at most 1.9) |
| ff_cap_high | switch_drain_gate | met | 1.80764 V (at most 1.9) |
| ff_low_hot | drive_height | met | 105.081 % (at least 97) |
| ff_low_hot | switch_drain_source | met | 1.48618 V (at most 1.9) |
| ff_low_hot | switch_drain_gate | met | 1.51283 V (at most 1.9) |
| fs | drive_height | met | 105.725 % (at least 97) |
| fs | switch_drain_source | met | 1.53001 V (at most 1.9) |
| fs | switch_drain_gate | met | 1.60488 V (at most 1.9) |
| sf | drive_height | met | 104.012 % (at least 97) |
| sf | switch_drain_source | met | 1.61715 V (at most 1.9) |
| sf | switch_drain_gate | met | 1.65644 V (at most 1.9) |
| ss_cap_low | drive_height | met | 107.806 % (at least 97) |
| ss_cap_low | switch_drain_source | met | 1.3614 V (at most 1.9) |
| ss_cap_low | switch_drain_gate | met | 1.49231 V (at most 1.9) |
| ff_cap_high | swing | met | 1.22364 V (at least 0.8) |
| ff_cap_high | band_low | met | 3.14993 GHz (at least 3.1) |
| ff_cap_high | band_high | met | 4.58477 GHz (at most 5) |
| ff_cap_high | band_width | met | 1.42695 GHz (at least 0.5) |
| ff_cap_high | energy | missed | 88.7024 pJ (at most 80) |
| ff_cap_high | delay | met | 1.3447 ns (at most 2) |
| ff_cap_high | rail_settling | met | 241.047 ps (at least 100) |
| ff_cap_high | swing_typical | met | 1.22364 V (at least 1.2) |
| ff_cap_high | rail_bounce | met | 3.83666 % (at most 5) |
| ff_cap_high | device_stress | met | 1.96272 V (at most 1.98) |
| ff_cap_high | gated_drive | met | 4.59546e-05 % (at most 10) |
| ff_cap_high | cascode_stress | met | 3.81004 V (at most 5) |
| ff_cap_high | supply_dip | met | 5.44778 % (at most 10) |
| ff_cap_high | supply_overshoot | met | 3.60521 % (at most 5) |
| ff_cap_high | energy_target | missed | 88.7024 pJ (at most 76) |
| ff_low_hot | swing | met | 1.01776 V (at least 0.8) |
| ff_low_hot | band_low | met | 3.46385 GHz (at least 3.1) |
| ff_low_hot | band_high | met | 4.88202 GHz (at most 5) |
| ff_low_hot | band_width | met | 1.40771 GHz (at least 0.5) |
| ff_low_hot | energy | met | 61.8353 pJ (at most 80) |
| ff_low_hot | delay | met | 1.39377 ns (at most 2) |
| ff_low_hot | rail_settling | met | 148.263 ps (at least 100) |
| ff_low_hot | swing_typical | missed | 1.01776 V (at least 1.2) |
| ff_low_hot | rail_bounce | met | 3.81204 % (at most 5) |
| ff_low_hot | device_stress | met | 1.64014 V (at most 1.98) |
| ff_low_hot | gated_drive | met | -3.78116e-05 % (at most 10) |
| ff_low_hot | cascode_stress | met | 3.16723 V (at most 5) |
| ff_low_hot | supply_dip | met | 5.50241 % (at most 10) |
| ff_low_hot | supply_overshoot | met | 3.95417 % (at most 5) |
| ff_low_hot | energy_target | met | 61.8353 pJ (at most 76) |
| fs | swing | met | 1.0877 V (at least 0.8) |
| fs | band_low | met | 3.30586 GHz (at least 3.1) |
| fs | band_high | met | 4.8239 GHz (at most 5) |
| fs | band_width | met | 1.50851 GHz (at least 0.5) |
| fs | energy | met | 72.8032 pJ (at most 80) |
| fs | delay | met | 1.37003 ns (at most 2) |
| fs | rail_settling | met | 195.402 ps (at least 100) |
| fs | swing_typical | missed | 1.0877 V (at least 1.2) |
| fs | rail_bounce | met | 3.53856 % (at most 5) |
| fs | device_stress | met | 1.83879 V (at most 1.98) |
| fs | gated_drive | met | 1.52344e-05 % (at most 10) |
| fs | cascode_stress | met | 3.43918 V (at most 5) |
| fs | supply_dip | met | 5.34734 % (at most 10) |
| fs | supply_overshoot | met | 3.71908 % (at most 5) |
| fs | energy_target | met | 72.8032 pJ (at most 76) |
| sf | swing | met | 1.32828 V (at least 0.8) |
| sf | band_low | met | 3.29281 GHz (at least 3.1) |
| sf | band_high | met | 4.67753 GHz (at most 5) |
| sf | band_width | met | 1.37235 GHz (at least 0.5) |
| sf | energy | missed | 80.8274 pJ (at most 80) |
| sf | delay | met | 1.45462 ns (at most 2) |
| sf | rail_settling | met | 218.242 ps (at least 100) |
| sf | swing_typical | met | 1.32828 V (at least 1.2) |
| sf | rail_bounce | met | 3.63861 % (at most 5) |
| sf | device_stress | met | 1.8027 V (at most 1.98) |
| sf | gated_drive | met | 1.96424e-05 % (at most 10) |
| sf | cascode_stress | met | 3.83715 V (at most 5) |
| sf | supply_dip | met | 6.06121 % (at most 10) |
| sf | supply_overshoot | met | 4.20932 % (at most 5) |
| sf | energy_target | missed | 80.8274 pJ (at most 76) |
| ss_cap_low | swing | met | 0.987521 V (at least 0.8) |
| ss_cap_low | band_low | met | 3.46477 GHz (at least 3.1) |
| ss_cap_low | band_high | met | 4.97431 GHz (at most 5) |
| ss_cap_low | band_width | met | 1.49425 GHz (at least 0.5) |
| ss_cap_low | energy | met | 64.921 pJ (at most 80) |
| ss_cap_low | delay | met | 1.64004 ns (at most 2) |
| ss_cap_low | rail_settling | met | 218.962 ps (at least 100) |
| ss_cap_low | swing_typical | missed | 0.987521 V (at least 1.2) |
| ss_cap_low | rail_bounce | met | 3.18264 % (at most 5) |
| ss_cap_low | device_stress | met | 1.68337 V (at most 1.98) |
| ss_cap_low | gated_drive | met | 5.11155e-06 % (at most 10) |
| ss_cap_low | cascode_stress | met | 3.08703 V (at most 5) |
| ss_cap_low | supply_dip | met | 5.76535 % (at most 10) |
| ss_cap_low | supply_overshoot | met | 4.18855 % (at most 5) |
| ss_cap_low | energy_target | met | 64.921 pJ (at most 76) |
| ff_cap_high | sleep_current | met | 0.0943257 uA (at most 1) |
| ff_low_hot | sleep_current | met | 0.0646486 uA (at most 1) |
| fs | sleep_current | met | 0.0269794 uA (at most 1) |
| sf | sleep_current | met | 0.0189118 uA (at most 1) |
| ss_cap_low | sleep_current | met | 0.0231895 uA (at most 1) |
| ff_low_hot | trim_monotonic | met | 0 (at most 0) |
| ff_low_hot | trim_step_min | met | 5.58852 % (at least 2.5) |
| ff_low_hot | trim_step_max | met | 12.0038 % (at most 15) |
| ff_low_hot | trim_range_wide | met | 32.5353 % (at least 30) |
| ff_low_hot | trim_range_narrow | met | 22.9719 % (at least 20) |
| ff_low_hot | trim_range_wide_corners | met | 32.5353 % (at least 20) |
| ff_low_hot | trim_range_narrow_corners | met | 22.9719 % (at least 13) |
| ff_low_hot | trim_drive_height | met | 100.024 % (at least 97) |
| ff_low_hot | trim_swing | met | 0.826354 V (at least 0.8) |
| ff_low_hot | trim_width_min | met | 95.5632 ps (at least 55) |
| ff_low_hot | trim_switch_stress | met | 1.66609 V (at most 1.98) |
| ss_hot | trim_monotonic | met | 0 (at most 0) |
| ss_hot | trim_step_min | met | 4.85621 % (at least 2.5) |
| ss_hot | trim_step_max | met | 9.82747 % (at most 15) |
| ss_hot | trim_range_wide | missed | 27.7297 % (at least 30) |
| ss_hot | trim_range_narrow | met | 21.1531 % (at least 20) |
| ss_hot | trim_range_wide_corners | met | 27.7297 % (at least 20) |
| ss_hot | trim_range_narrow_corners | met | 21.1531 % (at least 13) |
| ss_hot | trim_drive_height | met | 103.558 % (at least 97) |
| ss_hot | trim_swing | missed | 0.757699 V (at least 0.8) |
| ss_hot | trim_width_min | met | 131.48 ps (at least 55) |
| ss_hot | trim_switch_stress | met | 1.67734 V (at most 1.98) |

## Drive chain

From the one-pulse testbench. The DRVG peak is a share of the internal supply at the peak's instant.

| corner | DRVG peak (%) | DRVG width (ps) | NANDB width (ps) | switch drain-source (V) | switch drain-gate (V) | swing (Vpp) |
|---|---|---|---|---|---|---|
| ff_cap_high | 102.5 | 85.503 | 93.112 | 1.7877 | 1.8076 | 1.2241 |
| ff_low_hot | 105.08 | 124.06 | 121.23 | 1.4862 | 1.5128 | 1.019 |
| fs | 105.72 | 114.93 | 115.07 | 1.53 | 1.6049 | 1.0849 |
| sf | 104.01 | 114.89 | 131.79 | 1.6172 | 1.6564 | 1.3376 |
| ss_cap_low | 107.81 | 163.64 | 181.07 | 1.3614 | 1.4923 | 0.99222 |

## Trim

From the trim testbench (`measure/trim.py`, the one-pulse deck at each code). Widths and peaks are DRVG's.

| corner | code | width (ps) | peak (%) | swing (Vpp) | band (GHz) | energy (pJ) |
|---|---|---|---|---|---|---|
| ff_low_hot | 100 | 95.6 | 100.0 | 0.826 | 3.51 to 4.98 | 51.4 |
| ff_low_hot | 101 | 103.0 | 102.2 | 0.897 | 3.50 to 4.96 | 54.6 |
| ff_low_hot | 110 | 110.2 | 103.6 | 0.947 | 3.49 to 4.95 | 57.3 |
| ff_low_hot | 111 | 117.1 | 104.5 | 0.987 | 3.49 to 4.93 | 59.8 |
| ff_low_hot | 000 | 124.1 | 105.1 | 1.019 | 3.48 to 4.91 | 62.1 |
| ff_low_hot | 001 | 136.7 | 106.0 | 1.062 | 3.47 to 4.88 | 66.3 |
| ff_low_hot | 010 | 149.5 | 107.2 | 1.086 | 3.46 to 4.85 | 70.8 |
| ff_low_hot | 011 | 164.4 | 108.2 | 1.087 | 3.45 to 4.82 | 76.1 |
| ss_hot | 100 | 131.5 | 103.6 | 0.758 | 3.18 to 4.75 | 53.5 |
| ss_hot | 101 | 141.3 | 105.0 | 0.807 | 3.17 to 4.74 | 56.5 |
| ss_hot | 110 | 150.3 | 105.9 | 0.838 | 3.17 to 4.73 | 59.2 |
| ss_hot | 111 | 158.7 | 106.5 | 0.860 | 3.16 to 4.72 | 61.6 |
| ss_hot | 000 | 166.8 | 106.9 | 0.871 | 3.15 to 4.71 | 64.0 |
| ss_hot | 001 | 181.9 | 107.8 | 0.871 | 3.13 to 4.69 | 68.3 |
| ss_hot | 010 | 196.6 | 108.7 | 0.840 | 3.11 to 4.67 | 72.6 |
| ss_hot | 011 | 213.0 | 109.3 | 0.771 | 3.08 to 4.63 | 77.4 |

Sleep current at each code at ff_hot (`measure/trim.py sleep`, the sleep deck):

| code | 100 | 101 | 110 | 111 | 000 | 001 | 010 | 011 |
|---|---|---|---|---|---|---|---|---|
| sleep (nA) | 93.5 | 93.7 | 93.8 | 94.0 | 94.2 | 94.8 | 95.0 | 95.5 |

## Figures

| corner | bench | figures |
|---|---|---|
| ff_cap_high | filter | f_low=3.2348e+09, f_high=4.7939e+09, gd0=6.0736e-10, z0=15.49, y0=0.11697, zt_peak_ohm=16.314, zt_peak_ghz=4.146, zt_centre_ohm=15.49, loss_db=10.178, f_low_ghz=3.2348, f_high_ghz=4.7939, group_delay_ns=0.60736, drain_cap_pf=4.6542 |
| ff_low_hot | filter | f_low=3.5526e+09, f_high=5.1291e+09, gd0=6.5741e-10, z0=15.267, y0=0.11748, zt_peak_ohm=17.403, zt_peak_ghz=4.278, zt_centre_ohm=15.267, loss_db=10.304, f_low_ghz=3.5526, f_high_ghz=5.1291, group_delay_ns=0.65741, drain_cap_pf=4.6745 |
| fs | filter | f_low=3.3535e+09, f_high=5.0117e+09, gd0=5.7696e-10, z0=14.028, y0=0.11652, zt_peak_ohm=14.848, zt_peak_ghz=4.2, zt_centre_ohm=14.028, loss_db=11.04, f_low_ghz=3.3535, f_high_ghz=5.0117, group_delay_ns=0.57696, drain_cap_pf=4.6364 |
| sf | filter | f_low=3.4158e+09, f_high=4.9758e+09, gd0=5.7966e-10, z0=15.434, y0=0.11319, zt_peak_ohm=17.589, zt_peak_ghz=4.274, zt_centre_ohm=15.434, loss_db=10.21, f_low_ghz=3.4158, f_high_ghz=4.9758, group_delay_ns=0.57966, drain_cap_pf=4.5036 |
| ss_cap_low | filter | f_low=3.5404e+09, f_high=5.2198e+09, gd0=6.1706e-10, z0=13.404, y0=0.11345, zt_peak_ohm=15.59, zt_peak_ghz=4.324, zt_centre_ohm=13.404, loss_db=11.434, f_low_ghz=3.5404, f_high_ghz=5.2198, group_delay_ns=0.61706, drain_cap_pf=4.5139 |
| ff_cap_high | one_pulse | vpp=1.2241, band_low_ghz=3.1654, band_high_ghz=4.614, energy_pj=88.781, nandb_width_ps=93.112, drvg_width_ps=85.503, drvg_peak_pct=102.5, switch_ds_v=1.7877, switch_dg_v=1.8076, switch_gs_v=1.9566 |
| ff_low_hot | one_pulse | vpp=1.019, band_low_ghz=3.4801, band_high_ghz=4.9137, energy_pj=62.116, nandb_width_ps=121.23, drvg_width_ps=124.06, drvg_peak_pct=105.08, switch_ds_v=1.4862, switch_dg_v=1.5128, switch_gs_v=1.6379 |
| fs | one_pulse | vpp=1.0849, band_low_ghz=3.3226, band_high_ghz=4.8586, energy_pj=72.856, nandb_width_ps=115.07, drvg_width_ps=114.93, drvg_peak_pct=105.72, switch_ds_v=1.53, switch_dg_v=1.6049, switch_gs_v=1.8356 |
| sf | one_pulse | vpp=1.3376, band_low_ghz=3.3103, band_high_ghz=4.7087, energy_pj=81.064, nandb_width_ps=131.79, drvg_width_ps=114.89, drvg_peak_pct=104.01, switch_ds_v=1.6172, switch_dg_v=1.6564, switch_gs_v=1.7999 |
| ss_cap_low | one_pulse | vpp=0.99222, band_low_ghz=3.483, band_high_ghz=5.0088, energy_pj=64.315, nandb_width_ps=181.07, drvg_width_ps=163.64, drvg_peak_pct=107.81, switch_ds_v=1.3614, switch_dg_v=1.4923, switch_gs_v=1.6792 |
| ff_cap_high | pulse | vpp=1.2236, band_low_ghz=3.1499, band_high_ghz=4.5848, band_width_ghz=1.4269, energy_pj=88.702, delay_ns=1.3447, rail_margin_ps=241.05, rail_bounce_pct=3.8367, drain_peak_v=3.81, stress_peak_v=1.9627, cascode_peak_v=3.81, drvg_early_pct=4.5955e-05, supply_dip_pct=5.4478, supply_overshoot_pct=3.6052, nandb_width_ps=93.816, drvg_width_ps=85.942, sleep_ua=0.19604 |
| ff_low_hot | pulse | vpp=1.0178, band_low_ghz=3.4638, band_high_ghz=4.882, band_width_ghz=1.4077, energy_pj=61.835, delay_ns=1.3938, rail_margin_ps=148.26, rail_bounce_pct=3.812, drain_peak_v=3.1672, stress_peak_v=1.6401, cascode_peak_v=3.1672, drvg_early_pct=-3.7812e-05, supply_dip_pct=5.5024, supply_overshoot_pct=3.9542, nandb_width_ps=121.55, drvg_width_ps=123.94, sleep_ua=0.16941 |
| fs | pulse | vpp=1.0877, band_low_ghz=3.3059, band_high_ghz=4.8239, band_width_ghz=1.5085, energy_pj=72.803, delay_ns=1.37, rail_margin_ps=195.4, rail_bounce_pct=3.5386, drain_peak_v=3.4392, stress_peak_v=1.8388, cascode_peak_v=3.4392, drvg_early_pct=1.5234e-05, supply_dip_pct=5.3473, supply_overshoot_pct=3.7191, nandb_width_ps=115.61, drvg_width_ps=115.18, sleep_ua=0.14063 |
| sf | pulse | vpp=1.3283, band_low_ghz=3.2928, band_high_ghz=4.6775, band_width_ghz=1.3723, energy_pj=80.827, delay_ns=1.4546, rail_margin_ps=218.24, rail_bounce_pct=3.6386, drain_peak_v=3.8371, stress_peak_v=1.8027, cascode_peak_v=3.8371, drvg_early_pct=1.9642e-05, supply_dip_pct=6.0612, supply_overshoot_pct=4.2093, nandb_width_ps=132.31, drvg_width_ps=115.12, sleep_ua=0.10467 |
| ss_cap_low | pulse | vpp=0.98752, band_low_ghz=3.4648, band_high_ghz=4.9743, band_width_ghz=1.4943, energy_pj=64.921, delay_ns=1.64, rail_margin_ps=218.96, rail_bounce_pct=3.1826, drain_peak_v=3.087, stress_peak_v=1.6834, cascode_peak_v=3.087, drvg_early_pct=5.1116e-06, supply_dip_pct=5.7653, supply_overshoot_pct=4.1886, nandb_width_ps=181.56, drvg_width_ps=163.73, sleep_ua=0.13018 |
| ff_cap_high | sleep | current_ua=0.094326 |
| ff_low_hot | sleep | current_ua=0.064649 |
| fs | sleep | current_ua=0.026979 |
| sf | sleep | current_ua=0.018912 |
| ss_cap_low | sleep | current_ua=0.023189 |
| ff_low_hot | trim | nonmonotonic=0, step_min_pct=5.5885, step_max_pct=12.004, range_narrow_pct=22.972, range_wide_pct=32.535, drvg_width_min_ps=95.563, drvg_peak_min_pct=100.02, vpp_min=0.82635, stress_max_v=1.6661 |
| ss_hot | trim | nonmonotonic=0, step_min_pct=4.8562, step_max_pct=9.8275, range_narrow_pct=21.153, range_wide_pct=27.73, drvg_width_min_ps=131.48, drvg_peak_min_pct=103.56, vpp_min=0.7577, stress_max_v=1.6773 |
| ff_hot | trim_sleep | current_max_ua=0.095463, current_spread_ua=0.0019753 |
