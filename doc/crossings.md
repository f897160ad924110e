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
| ff_cap_high | drive_height | met | 102.01 % (at least 97) |
| ff_cap_high | switch_drain_source | met | 1.7876 V (at most 1.9) |
| ff_cap_high | switch_drain_gate | met | 1.80764 V (at most 1.9) |
| ff_low_hot | drive_height | met | 104.684 % (at least 97) |
| ff_low_hot | switch_drain_source | met | 1.48612 V (at most 1.9) |
| ff_low_hot | switch_drain_gate | met | 1.51282 V (at most 1.9) |
| fs | drive_height | met | 105.49 % (at least 97) |
| fs | switch_drain_source | met | 1.52991 V (at most 1.9) |
| fs | switch_drain_gate | met | 1.59994 V (at most 1.9) |
| sf | drive_height | met | 103.707 % (at least 97) |
| sf | switch_drain_source | met | 1.61714 V (at most 1.9) |
| sf | switch_drain_gate | met | 1.65646 V (at most 1.9) |
| ss_cap_low | drive_height | met | 107.397 % (at least 97) |
| ss_cap_low | switch_drain_source | met | 1.36133 V (at most 1.9) |
| ss_cap_low | switch_drain_gate | met | 1.48908 V (at most 1.9) |
| ff_cap_high | swing | met | 1.19493 V (at least 0.8) |
| ff_cap_high | band_low | met | 3.15407 GHz (at least 3.1) |
| ff_cap_high | band_high | met | 4.59279 GHz (at most 5) |
| ff_cap_high | band_width | met | 1.42862 GHz (at least 0.5) |
| ff_cap_high | energy | missed | 86.9182 pJ (at most 80) |
| ff_cap_high | delay | met | 1.34293 ns (at most 2) |
| ff_cap_high | rail_settling | met | 241.051 ps (at least 100) |
| ff_cap_high | swing_typical | missed | 1.19493 V (at least 1.2) |
| ff_cap_high | rail_bounce | met | 3.8365 % (at most 5) |
| ff_cap_high | device_stress | met | 1.95494 V (at most 1.98) |
| ff_cap_high | gated_drive | met | 4.60225e-05 % (at most 10) |
| ff_cap_high | cascode_stress | met | 3.74824 V (at most 5) |
| ff_cap_high | supply_dip | met | 5.33423 % (at most 10) |
| ff_cap_high | supply_overshoot | met | 3.52232 % (at most 5) |
| ff_cap_high | energy_target | missed | 86.9182 pJ (at most 76) |
| ff_low_hot | swing | met | 1.00131 V (at least 0.8) |
| ff_low_hot | band_low | met | 3.4671 GHz (at least 3.1) |
| ff_low_hot | band_high | met | 4.88975 GHz (at most 5) |
| ff_low_hot | band_width | met | 1.41275 GHz (at least 0.5) |
| ff_low_hot | energy | met | 60.5773 pJ (at most 80) |
| ff_low_hot | delay | met | 1.39209 ns (at most 2) |
| ff_low_hot | rail_settling | met | 148.273 ps (at least 100) |
| ff_low_hot | swing_typical | missed | 1.00131 V (at least 1.2) |
| ff_low_hot | rail_bounce | met | 3.81208 % (at most 5) |
| ff_low_hot | device_stress | met | 1.63796 V (at most 1.98) |
| ff_low_hot | gated_drive | met | -3.78277e-05 % (at most 10) |
| ff_low_hot | cascode_stress | met | 3.13425 V (at most 5) |
| ff_low_hot | supply_dip | met | 5.38106 % (at most 10) |
| ff_low_hot | supply_overshoot | met | 3.86641 % (at most 5) |
| ff_low_hot | energy_target | met | 60.5773 pJ (at most 76) |
| fs | swing | met | 1.06348 V (at least 0.8) |
| fs | band_low | met | 3.3095 GHz (at least 3.1) |
| fs | band_high | met | 4.82871 GHz (at most 5) |
| fs | band_width | met | 1.51202 GHz (at least 0.5) |
| fs | energy | met | 71.2769 pJ (at most 80) |
| fs | delay | met | 1.36799 ns (at most 2) |
| fs | rail_settling | met | 195.41 ps (at least 100) |
| fs | swing_typical | missed | 1.06348 V (at least 1.2) |
| fs | rail_bounce | met | 3.54058 % (at most 5) |
| fs | device_stress | met | 1.83713 V (at most 1.98) |
| fs | gated_drive | met | 1.55779e-05 % (at most 10) |
| fs | cascode_stress | met | 3.40921 V (at most 5) |
| fs | supply_dip | met | 5.21657 % (at most 10) |
| fs | supply_overshoot | met | 3.63212 % (at most 5) |
| fs | energy_target | met | 71.2769 pJ (at most 76) |
| sf | swing | met | 1.30314 V (at least 0.8) |
| sf | band_low | met | 3.29733 GHz (at least 3.1) |
| sf | band_high | met | 4.68781 GHz (at most 5) |
| sf | band_width | met | 1.3775 GHz (at least 0.5) |
| sf | energy | met | 79.0573 pJ (at most 80) |
| sf | delay | met | 1.45111 ns (at most 2) |
| sf | rail_settling | met | 218.252 ps (at least 100) |
| sf | swing_typical | met | 1.30314 V (at least 1.2) |
| sf | rail_bounce | met | 3.63865 % (at most 5) |
| sf | device_stress | met | 1.7994 V (at most 1.98) |
| sf | gated_drive | met | 2.01273e-05 % (at most 10) |
| sf | cascode_stress | met | 3.78791 V (at most 5) |
| sf | supply_dip | met | 5.92201 % (at most 10) |
| sf | supply_overshoot | met | 4.10968 % (at most 5) |
| sf | energy_target | missed | 79.0573 pJ (at most 76) |
| ss_cap_low | swing | met | 0.986264 V (at least 0.8) |
| ss_cap_low | band_low | met | 3.46885 GHz (at least 3.1) |
| ss_cap_low | band_high | met | 4.98389 GHz (at most 5) |
| ss_cap_low | band_width | met | 1.49983 GHz (at least 0.5) |
| ss_cap_low | energy | met | 63.1912 pJ (at most 80) |
| ss_cap_low | delay | met | 1.63655 ns (at most 2) |
| ss_cap_low | rail_settling | met | 218.97 ps (at least 100) |
| ss_cap_low | swing_typical | missed | 0.986264 V (at least 1.2) |
| ss_cap_low | rail_bounce | met | 3.18512 % (at most 5) |
| ss_cap_low | device_stress | met | 1.679 V (at most 1.98) |
| ss_cap_low | gated_drive | met | 5.32694e-06 % (at most 10) |
| ss_cap_low | cascode_stress | met | 3.08637 V (at most 5) |
| ss_cap_low | supply_dip | met | 5.61149 % (at most 10) |
| ss_cap_low | supply_overshoot | met | 4.0672 % (at most 5) |
| ss_cap_low | energy_target | met | 63.1912 pJ (at most 76) |
| ff_cap_high | sleep_current | met | 0.0943831 uA (at most 1) |
| ff_low_hot | sleep_current | met | 0.0647569 uA (at most 1) |
| fs | sleep_current | met | 0.026975 uA (at most 1) |
| sf | sleep_current | met | 0.0189108 uA (at most 1) |
| ss_cap_low | sleep_current | met | 0.0231897 uA (at most 1) |
| ff_low_hot | trim_monotonic | met | 0 (at most 0) |
| ff_low_hot | trim_step_min | met | 5.51568 % (at least 2.5) |
| ff_low_hot | trim_step_max | met | 12.078 % (at most 15) |
| ff_low_hot | trim_range_wide | met | 32.7137 % (at least 30) |
| ff_low_hot | trim_range_narrow | met | 22.8297 % (at least 20) |
| ff_low_hot | trim_range_wide_corners | met | 32.7137 % (at least 20) |
| ff_low_hot | trim_range_narrow_corners | met | 22.8297 % (at least 13) |
| ff_low_hot | trim_drive_height | met | 99.1873 % (at least 97) |
| ff_low_hot | trim_swing | missed | 0.795748 V (at least 0.8) |
| ff_low_hot | trim_width_min | met | 92.8512 ps (at least 55) |
| ff_low_hot | trim_switch_stress | met | 1.66426 V (at most 1.98) |
| ss_hot | trim_monotonic | met | 0 (at most 0) |
| ss_hot | trim_step_min | met | 4.83725 % (at least 2.5) |
| ss_hot | trim_step_max | met | 9.92733 % (at most 15) |
| ss_hot | trim_range_wide | missed | 27.9704 % (at least 30) |
| ss_hot | trim_range_narrow | met | 20.9679 % (at least 20) |
| ss_hot | trim_range_wide_corners | met | 27.9704 % (at least 20) |
| ss_hot | trim_range_narrow_corners | met | 20.9679 % (at least 13) |
| ss_hot | trim_drive_height | met | 102.807 % (at least 97) |
| ss_hot | trim_swing | missed | 0.735006 V (at least 0.8) |
| ss_hot | trim_width_min | met | 127.606 ps (at least 55) |
| ss_hot | trim_switch_stress | met | 1.67662 V (at most 1.98) |

## Drive chain

From the one-pulse testbench. The DRVG peak is a share of the internal supply at the peak's instant.

| corner | DRVG peak (%) | DRVG width (ps) | NANDB width (ps) | switch drain-source (V) | switch drain-gate (V) | swing (Vpp) |
|---|---|---|---|---|---|---|
| ff_cap_high | 102.01 | 82.788 | 93.14 | 1.7876 | 1.8076 | 1.1932 |
| ff_low_hot | 104.68 | 120.32 | 121.26 | 1.4861 | 1.5128 | 1.0015 |
| fs | 105.49 | 111.25 | 115.1 | 1.5299 | 1.5999 | 1.0609 |
| sf | 103.71 | 111.24 | 131.83 | 1.6171 | 1.6565 | 1.3115 |
| ss_cap_low | 107.4 | 158.37 | 181.13 | 1.3613 | 1.4891 | 0.98694 |

## Trim

From the trim testbench (`measure/trim.py`, the one-pulse deck at each code). Widths and peaks are DRVG's.

| corner | code | width (ps) | peak (%) | swing (Vpp) | band (GHz) | energy (pJ) |
|---|---|---|---|---|---|---|
| ff_low_hot | 100 | 92.9 | 99.2 | 0.796 | 3.51 to 4.99 | 50.2 |
| ff_low_hot | 101 | 100.1 | 101.3 | 0.872 | 3.50 to 4.97 | 53.4 |
| ff_low_hot | 110 | 106.9 | 103.0 | 0.926 | 3.50 to 4.95 | 56.1 |
| ff_low_hot | 111 | 113.5 | 104.0 | 0.968 | 3.49 to 4.94 | 58.5 |
| ff_low_hot | 000 | 120.3 | 104.7 | 1.001 | 3.48 to 4.92 | 60.8 |
| ff_low_hot | 001 | 132.6 | 105.7 | 1.050 | 3.47 to 4.89 | 65.0 |
| ff_low_hot | 010 | 145.1 | 106.8 | 1.079 | 3.46 to 4.86 | 69.3 |
| ff_low_hot | 011 | 159.7 | 108.0 | 1.091 | 3.45 to 4.83 | 74.4 |
| ss_hot | 100 | 127.6 | 102.8 | 0.735 | 3.18 to 4.75 | 52.2 |
| ss_hot | 101 | 137.0 | 104.5 | 0.787 | 3.18 to 4.74 | 55.2 |
| ss_hot | 110 | 145.6 | 105.4 | 0.823 | 3.17 to 4.73 | 57.8 |
| ss_hot | 111 | 153.7 | 106.2 | 0.848 | 3.16 to 4.73 | 60.2 |
| ss_hot | 000 | 161.5 | 106.6 | 0.864 | 3.15 to 4.72 | 62.4 |
| ss_hot | 001 | 176.3 | 107.3 | 0.874 | 3.14 to 4.70 | 66.7 |
| ss_hot | 010 | 190.6 | 108.3 | 0.855 | 3.12 to 4.68 | 70.9 |
| ss_hot | 011 | 206.6 | 109.1 | 0.801 | 3.09 to 4.64 | 75.5 |

Sleep current at each code at ff_hot (`measure/trim.py sleep`, the sleep deck):

| code | 100 | 101 | 110 | 111 | 000 | 001 | 010 | 011 |
|---|---|---|---|---|---|---|---|---|
| sleep (nA) | 93.5 | 93.7 | 93.9 | 94.1 | 94.3 | 94.5 | 95.0 | 95.5 |

## Figures

| corner | bench | figures |
|---|---|---|
| ff_cap_high | filter | f_low=3.2348e+09, f_high=4.7939e+09, gd0=6.0736e-10, z0=15.49, y0=0.11697, zt_peak_ohm=16.314, zt_peak_ghz=4.146, zt_centre_ohm=15.49, loss_db=10.178, f_low_ghz=3.2348, f_high_ghz=4.7939, group_delay_ns=0.60736, drain_cap_pf=4.6542 |
| ff_low_hot | filter | f_low=3.5526e+09, f_high=5.1291e+09, gd0=6.5741e-10, z0=15.267, y0=0.11748, zt_peak_ohm=17.403, zt_peak_ghz=4.278, zt_centre_ohm=15.267, loss_db=10.304, f_low_ghz=3.5526, f_high_ghz=5.1291, group_delay_ns=0.65741, drain_cap_pf=4.6745 |
| fs | filter | f_low=3.3535e+09, f_high=5.0117e+09, gd0=5.7696e-10, z0=14.028, y0=0.11652, zt_peak_ohm=14.848, zt_peak_ghz=4.2, zt_centre_ohm=14.028, loss_db=11.04, f_low_ghz=3.3535, f_high_ghz=5.0117, group_delay_ns=0.57696, drain_cap_pf=4.6364 |
| sf | filter | f_low=3.4158e+09, f_high=4.9758e+09, gd0=5.7966e-10, z0=15.434, y0=0.11319, zt_peak_ohm=17.589, zt_peak_ghz=4.274, zt_centre_ohm=15.434, loss_db=10.21, f_low_ghz=3.4158, f_high_ghz=4.9758, group_delay_ns=0.57966, drain_cap_pf=4.5036 |
| ss_cap_low | filter | f_low=3.5404e+09, f_high=5.2198e+09, gd0=6.1706e-10, z0=13.404, y0=0.11345, zt_peak_ohm=15.59, zt_peak_ghz=4.324, zt_centre_ohm=13.404, loss_db=11.434, f_low_ghz=3.5404, f_high_ghz=5.2198, group_delay_ns=0.61706, drain_cap_pf=4.5139 |
| ff_cap_high | one_pulse | vpp=1.1932, band_low_ghz=3.1703, band_high_ghz=4.6213, energy_pj=86.982, nandb_width_ps=93.14, drvg_width_ps=82.788, drvg_peak_pct=102.01, switch_ds_v=1.7876, switch_dg_v=1.8076, switch_gs_v=1.9493 |
| ff_low_hot | one_pulse | vpp=1.0015, band_low_ghz=3.4836, band_high_ghz=4.9225, energy_pj=60.848, nandb_width_ps=121.26, drvg_width_ps=120.32, drvg_peak_pct=104.68, switch_ds_v=1.4861, switch_dg_v=1.5128, switch_gs_v=1.6341 |
| fs | one_pulse | vpp=1.0609, band_low_ghz=3.3256, band_high_ghz=4.8643, energy_pj=71.311, nandb_width_ps=115.1, drvg_width_ps=111.25, drvg_peak_pct=105.49, switch_ds_v=1.5299, switch_dg_v=1.5999, switch_gs_v=1.8323 |
| sf | one_pulse | vpp=1.3115, band_low_ghz=3.3151, band_high_ghz=4.7189, energy_pj=79.279, nandb_width_ps=131.83, drvg_width_ps=111.24, drvg_peak_pct=103.71, switch_ds_v=1.6171, switch_dg_v=1.6565, switch_gs_v=1.7965 |
| ss_cap_low | one_pulse | vpp=0.98694, band_low_ghz=3.4873, band_high_ghz=5.0185, energy_pj=62.622, nandb_width_ps=181.13, drvg_width_ps=158.37, drvg_peak_pct=107.4, switch_ds_v=1.3613, switch_dg_v=1.4891, switch_gs_v=1.6749 |
| ff_cap_high | pulse | vpp=1.1949, band_low_ghz=3.1541, band_high_ghz=4.5928, band_width_ghz=1.4286, energy_pj=86.918, delay_ns=1.3429, rail_margin_ps=241.05, rail_bounce_pct=3.8365, drain_peak_v=3.7482, stress_peak_v=1.9549, cascode_peak_v=3.7482, drvg_early_pct=4.6023e-05, supply_dip_pct=5.3342, supply_overshoot_pct=3.5223, nandb_width_ps=93.84, drvg_width_ps=83.27, sleep_ua=0.19604 |
| ff_low_hot | pulse | vpp=1.0013, band_low_ghz=3.4671, band_high_ghz=4.8898, band_width_ghz=1.4127, energy_pj=60.577, delay_ns=1.3921, rail_margin_ps=148.27, rail_bounce_pct=3.8121, drain_peak_v=3.1343, stress_peak_v=1.638, cascode_peak_v=3.1343, drvg_early_pct=-3.7828e-05, supply_dip_pct=5.3811, supply_overshoot_pct=3.8664, nandb_width_ps=121.58, drvg_width_ps=120.18, sleep_ua=0.16941 |
| fs | pulse | vpp=1.0635, band_low_ghz=3.3095, band_high_ghz=4.8287, band_width_ghz=1.512, energy_pj=71.277, delay_ns=1.368, rail_margin_ps=195.41, rail_bounce_pct=3.5406, drain_peak_v=3.4092, stress_peak_v=1.8371, cascode_peak_v=3.4092, drvg_early_pct=1.5578e-05, supply_dip_pct=5.2166, supply_overshoot_pct=3.6321, nandb_width_ps=115.57, drvg_width_ps=111.35, sleep_ua=0.14063 |
| sf | pulse | vpp=1.3031, band_low_ghz=3.2973, band_high_ghz=4.6878, band_width_ghz=1.3775, energy_pj=79.057, delay_ns=1.4511, rail_margin_ps=218.25, rail_bounce_pct=3.6387, drain_peak_v=3.7879, stress_peak_v=1.7994, cascode_peak_v=3.7879, drvg_early_pct=2.0127e-05, supply_dip_pct=5.922, supply_overshoot_pct=4.1097, nandb_width_ps=132.36, drvg_width_ps=111.53, sleep_ua=0.10466 |
| ss_cap_low | pulse | vpp=0.98626, band_low_ghz=3.4689, band_high_ghz=4.9839, band_width_ghz=1.4998, energy_pj=63.191, delay_ns=1.6365, rail_margin_ps=218.97, rail_bounce_pct=3.1851, drain_peak_v=3.0864, stress_peak_v=1.679, cascode_peak_v=3.0864, drvg_early_pct=5.3269e-06, supply_dip_pct=5.6115, supply_overshoot_pct=4.0672, nandb_width_ps=181.57, drvg_width_ps=158.41, sleep_ua=0.13019 |
| ff_cap_high | sleep | current_ua=0.094383 |
| ff_low_hot | sleep | current_ua=0.064757 |
| fs | sleep | current_ua=0.026975 |
| sf | sleep | current_ua=0.018911 |
| ss_cap_low | sleep | current_ua=0.02319 |
| ff_low_hot | trim | nonmonotonic=0, step_min_pct=5.5157, step_max_pct=12.078, range_narrow_pct=22.83, range_wide_pct=32.714, drvg_width_min_ps=92.851, drvg_peak_min_pct=99.187, vpp_min=0.79575, stress_max_v=1.6643 |
| ss_hot | trim | nonmonotonic=0, step_min_pct=4.8373, step_max_pct=9.9273, range_narrow_pct=20.968, range_wide_pct=27.97, drvg_width_min_ps=127.61, drvg_peak_min_pct=102.81, vpp_min=0.73501, stress_max_v=1.6766 |
| ff_hot | trim_sleep | current_max_ua=0.095466, current_spread_ua=0.0019551 |
