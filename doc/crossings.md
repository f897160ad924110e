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
| ff_cap_high | swing | met | 1.11335 V (at least 0.8) |
| ff_cap_high | band_low | met | 3.13142 GHz (at least 3.1) |
| ff_cap_high | band_high | met | 4.55098 GHz (at most 5) |
| ff_cap_high | band_width | met | 1.3274 GHz (at least 0.5) |
| ff_cap_high | energy | missed | 92.8172 pJ (at most 80) |
| ff_cap_high | delay | met | 1.52111 ns (at most 2) |
| ff_cap_high | rail_settling | met | 228.699 ps (at least 100) |
| ff_cap_high | swing_typical | missed | 1.11335 V (at least 1.2) |
| ff_cap_high | rail_bounce | met | 4.34734 % (at most 5) |
| ff_cap_high | device_stress | met | 1.92338 V (at most 1.98) |
| ff_cap_high | gated_drive | met | 5.69772e-05 % (at most 10) |
| ff_cap_high | cascode_stress | met | 4.10281 V (at most 5) |
| ff_cap_high | supply_dip | met | 6.17694 % (at most 10) |
| ff_cap_high | supply_overshoot | met | 4.26977 % (at most 5) |
| ff_low_hot | swing | missed | 0.00179509 V (at least 0.8) |
| ff_low_hot | band_low | met | 3.47429 GHz (at least 3.1) |
| ff_low_hot | band_high | met | 4.87232 GHz (at most 5) |
| ff_low_hot | band_width | met | 1.33473 GHz (at least 0.5) |
| ff_low_hot | energy | met | 41.4212 pJ (at most 80) |
| ff_low_hot | delay | met | 1.56781 ns (at most 2) |
| ff_low_hot | rail_settling | met | 116.638 ps (at least 100) |
| ff_low_hot | swing_typical | missed | 0.00179509 V (at least 1.2) |
| ff_low_hot | rail_bounce | met | 4.33256 % (at most 5) |
| ff_low_hot | device_stress | met | 1.51508 V (at most 1.98) |
| ff_low_hot | gated_drive | met | 2.6409e-05 % (at most 10) |
| ff_low_hot | cascode_stress | met | 2.53721 V (at most 5) |
| ff_low_hot | supply_dip | met | 3.7903 % (at most 10) |
| ff_low_hot | supply_overshoot | met | 2.78485 % (at most 5) |
| fs | swing | met | 1.21449 V (at least 0.8) |
| fs | band_low | met | 3.30869 GHz (at least 3.1) |
| fs | band_high | met | 4.72206 GHz (at most 5) |
| fs | band_width | met | 1.40849 GHz (at least 0.5) |
| fs | energy | met | 73.0027 pJ (at most 80) |
| fs | delay | met | 1.44465 ns (at most 2) |
| fs | rail_settling | met | 194.976 ps (at least 100) |
| fs | swing_typical | met | 1.21449 V (at least 1.2) |
| fs | rail_bounce | met | 3.94078 % (at most 5) |
| fs | device_stress | met | 1.82024 V (at most 1.98) |
| fs | gated_drive | met | 4.5331e-05 % (at most 10) |
| fs | cascode_stress | met | 3.53869 V (at most 5) |
| fs | supply_dip | met | 5.73402 % (at most 10) |
| fs | supply_overshoot | met | 4.04768 % (at most 5) |
| sf | swing | met | 1.43347 V (at least 0.8) |
| sf | band_low | met | 3.28896 GHz (at least 3.1) |
| sf | band_high | met | 4.5724 GHz (at most 5) |
| sf | band_width | met | 1.27247 GHz (at least 0.5) |
| sf | energy | missed | 80.0237 pJ (at most 80) |
| sf | delay | met | 1.62886 ns (at most 2) |
| sf | rail_settling | met | 218.806 ps (at least 100) |
| sf | swing_typical | met | 1.43347 V (at least 1.2) |
| sf | rail_bounce | met | 4.02139 % (at most 5) |
| sf | device_stress | met | 1.76182 V (at most 1.98) |
| sf | gated_drive | met | 3.67098e-05 % (at most 10) |
| sf | cascode_stress | met | 3.93795 V (at most 5) |
| sf | supply_dip | met | 6.4426 % (at most 10) |
| sf | supply_overshoot | met | 4.46743 % (at most 5) |
| ss_cap_low | swing | met | 1.0614 V (at least 0.8) |
| ss_cap_low | band_low | met | 3.4586 GHz (at least 3.1) |
| ss_cap_low | band_high | met | 4.85389 GHz (at most 5) |
| ss_cap_low | band_width | met | 1.3792 GHz (at least 0.5) |
| ss_cap_low | energy | met | 63.8163 pJ (at most 80) |
| ss_cap_low | delay | met | 1.73764 ns (at most 2) |
| ss_cap_low | rail_settling | met | 214.78 ps (at least 100) |
| ss_cap_low | swing_typical | missed | 1.0614 V (at least 1.2) |
| ss_cap_low | rail_bounce | met | 3.50108 % (at most 5) |
| ss_cap_low | device_stress | met | 1.66232 V (at most 1.98) |
| ss_cap_low | gated_drive | met | 9.70785e-06 % (at most 10) |
| ss_cap_low | cascode_stress | met | 3.09971 V (at most 5) |
| ss_cap_low | supply_dip | met | 6.04383 % (at most 10) |
| ss_cap_low | supply_overshoot | met | 4.40809 % (at most 5) |
| ff_cap_high | sleep_current | met | 0.0397241 uA (at most 1) |
| ff_low_hot | sleep_current | met | 0.0140223 uA (at most 1) |
| fs | sleep_current | met | 0.0267511 uA (at most 1) |
| sf | sleep_current | met | 0.0200103 uA (at most 1) |
| ss_cap_low | sleep_current | met | 0.0245311 uA (at most 1) |

## Figures

| corner | bench | figures |
|---|---|---|
| ff_cap_high | filter | f_low=3.3282e+09, f_high=4.9391e+09, gd0=5.4446e-10, z0=14.35, y0=0.11708, zt_peak_ohm=16.501, zt_peak_ghz=4.268, zt_centre_ohm=14.35, loss_db=10.842, f_low_ghz=3.3282, f_high_ghz=4.9391, group_delay_ns=0.54446, drain_cap_pf=4.6583 |
| ff_low_hot | filter | f_low=3.653e+09, f_high=5.2822e+09, gd0=6.2511e-10, z0=13.13, y0=0.11759, zt_peak_ohm=17.526, zt_peak_ghz=4.402, zt_centre_ohm=13.13, loss_db=11.614, f_low_ghz=3.653, f_high_ghz=5.2822, group_delay_ns=0.62511, drain_cap_pf=4.6786 |
| fs | filter | f_low=3.4482e+09, f_high=5.1663e+09, gd0=5.6092e-10, z0=13.061, y0=0.11663, zt_peak_ohm=14.954, zt_peak_ghz=4.326, zt_centre_ohm=13.061, loss_db=11.66, f_low_ghz=3.4482, f_high_ghz=5.1662, group_delay_ns=0.56092, drain_cap_pf=4.6406 |
| sf | filter | f_low=3.5136e+09, f_high=5.1256e+09, gd0=5.5778e-10, z0=13.996, y0=0.11329, zt_peak_ohm=17.747, zt_peak_ghz=4.4, zt_centre_ohm=13.996, loss_db=11.059, f_low_ghz=3.5137, f_high_ghz=5.1256, group_delay_ns=0.55778, drain_cap_pf=4.5078 |
| ss_cap_low | filter | f_low=3.6402e+09, f_high=5.3791e+09, gd0=5.863e-10, z0=11.556, y0=0.11355, zt_peak_ohm=15.682, zt_peak_ghz=4.452, zt_centre_ohm=11.556, loss_db=12.723, f_low_ghz=3.6402, f_high_ghz=5.3791, group_delay_ns=0.5863, drain_cap_pf=4.5182 |
| ff_cap_high | pulse | vpp=1.1134, band_low_ghz=3.1314, band_high_ghz=4.551, band_width_ghz=1.3274, energy_pj=92.817, delay_ns=1.5211, rail_margin_ps=228.7, rail_bounce_pct=4.3473, drain_peak_v=4.1028, stress_peak_v=1.9234, cascode_peak_v=4.1028, drvg_early_pct=5.6977e-05, supply_dip_pct=6.1769, supply_overshoot_pct=4.2698, nandb_width_ps=94.567, drvg_width_ps=101.4, sleep_ua=0.14167 |
| ff_low_hot | pulse | vpp=0.0017951, band_low_ghz=3.4743, band_high_ghz=4.8723, band_width_ghz=1.3347, energy_pj=41.421, delay_ns=1.5678, rail_margin_ps=116.64, rail_bounce_pct=4.3326, drain_peak_v=2.5372, stress_peak_v=1.5151, cascode_peak_v=2.5372, drvg_early_pct=2.6409e-05, supply_dip_pct=3.7903, supply_overshoot_pct=2.7849, nandb_width_ps=121.92, drvg_width_ps=96.285, sleep_ua=0.020091 |
| fs | pulse | vpp=1.2145, band_low_ghz=3.3087, band_high_ghz=4.7221, band_width_ghz=1.4085, energy_pj=73.003, delay_ns=1.4446, rail_margin_ps=194.98, rail_bounce_pct=3.9408, drain_peak_v=3.5387, stress_peak_v=1.8202, cascode_peak_v=3.5387, drvg_early_pct=4.5331e-05, supply_dip_pct=5.734, supply_overshoot_pct=4.0477, nandb_width_ps=114.98, drvg_width_ps=126.74, sleep_ua=0.14597 |
| sf | pulse | vpp=1.4335, band_low_ghz=3.289, band_high_ghz=4.5724, band_width_ghz=1.2725, energy_pj=80.024, delay_ns=1.6289, rail_margin_ps=218.81, rail_bounce_pct=4.0214, drain_peak_v=3.9379, stress_peak_v=1.7618, cascode_peak_v=3.9379, drvg_early_pct=3.671e-05, supply_dip_pct=6.4426, supply_overshoot_pct=4.4674, nandb_width_ps=131.96, drvg_width_ps=124.52, sleep_ua=0.1109 |
| ss_cap_low | pulse | vpp=1.0614, band_low_ghz=3.4586, band_high_ghz=4.8539, band_width_ghz=1.3792, energy_pj=63.816, delay_ns=1.7376, rail_margin_ps=214.78, rail_bounce_pct=3.5011, drain_peak_v=3.0997, stress_peak_v=1.6623, cascode_peak_v=3.0997, drvg_early_pct=9.7079e-06, supply_dip_pct=6.0438, supply_overshoot_pct=4.4081, nandb_width_ps=182.54, drvg_width_ps=175.16, sleep_ua=0.13773 |
| ff_cap_high | sleep | current_ua=0.039724 |
| ff_low_hot | sleep | current_ua=0.014022 |
| fs | sleep | current_ua=0.026751 |
| sf | sleep | current_ua=0.02001 |
| ss_cap_low | sleep | current_ua=0.024531 |
