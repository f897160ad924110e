# Crossings

Each block's shortest testbench was run once at the crossings of the specification's ranges,
outside CI, by `make crossings` (`signoff sim crossings/crossings.toml BENCH --corner CORNER`
for each bench and corner, on the schematic). This file is written by crossings/table.py from
those runs. A row is judged by `signoff sim` against the specification's limits and the project's rows.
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
| ff_cap_high | swing | met | 1.25233 V (at least 0.8) |
| ff_cap_high | band_low | met | 3.12448 GHz (at least 3.1) |
| ff_cap_high | band_high | met | 4.4418 GHz (at most 5) |
| ff_cap_high | band_width | met | 1.29488 GHz (at least 0.5) |
| ff_cap_high | energy | missed | 87.0123 pJ (at most 80) |
| ff_cap_high | delay | met | 1.48215 ns (at most 2) |
| ff_cap_high | rail_settling | met | 237.454 ps (at least 100) |
| ff_cap_high | swing_typical | met | 1.25233 V (at least 1.2) |
| ff_cap_high | rail_bounce | met | 3.95792 % (at most 5) |
| ff_cap_high | device_stress | met | 1.89334 V (at most 1.98) |
| ff_cap_high | gated_drive | met | 8.65791e-05 % (at most 10) |
| ff_cap_high | cascode_stress | met | 3.91906 V (at most 5) |
| ff_cap_high | supply_dip | met | 6.3052 % (at most 10) |
| ff_cap_high | supply_overshoot | met | 3.99671 % (at most 5) |
| ff_low_hot | swing | missed | 0.00205064 V (at least 0.8) |
| ff_low_hot | band_low | met | 3.52716 GHz (at least 3.1) |
| ff_low_hot | band_high | missed | 5.02091 GHz (at most 5) |
| ff_low_hot | band_width | met | 1.38968 GHz (at least 0.5) |
| ff_low_hot | energy | met | 13.4205 pJ (at most 80) |
| ff_low_hot | delay | met | 1.47336 ns (at most 2) |
| ff_low_hot | rail_settling | met | 133.321 ps (at least 100) |
| ff_low_hot | swing_typical | missed | 0.00205064 V (at least 1.2) |
| ff_low_hot | rail_bounce | met | 3.99424 % (at most 5) |
| ff_low_hot | device_stress | met | 1.50566 V (at most 1.98) |
| ff_low_hot | gated_drive | met | 5.28965e-05 % (at most 10) |
| ff_low_hot | cascode_stress | met | 1.63384 V (at most 5) |
| ff_low_hot | supply_dip | met | 1.14667 % (at most 10) |
| ff_low_hot | supply_overshoot | met | 0.836854 % (at most 5) |
| fs | swing | met | 1.08008 V (at least 0.8) |
| fs | band_low | met | 3.31538 GHz (at least 3.1) |
| fs | band_high | met | 4.73281 GHz (at most 5) |
| fs | band_width | met | 1.4048 GHz (at least 0.5) |
| fs | energy | met | 67.5339 pJ (at most 80) |
| fs | delay | met | 1.36808 ns (at most 2) |
| fs | rail_settling | met | 206.809 ps (at least 100) |
| fs | swing_typical | missed | 1.08008 V (at least 1.2) |
| fs | rail_bounce | met | 3.7213 % (at most 5) |
| fs | device_stress | met | 1.8186 V (at most 1.98) |
| fs | gated_drive | met | 8.26164e-05 % (at most 10) |
| fs | cascode_stress | met | 3.48148 V (at most 5) |
| fs | supply_dip | met | 5.77812 % (at most 10) |
| fs | supply_overshoot | met | 3.73903 % (at most 5) |
| sf | swing | met | 1.18374 V (at least 0.8) |
| sf | band_low | met | 3.31628 GHz (at least 3.1) |
| sf | band_high | met | 4.64017 GHz (at most 5) |
| sf | band_width | met | 1.31476 GHz (at least 0.5) |
| sf | energy | met | 65.2709 pJ (at most 80) |
| sf | delay | met | 1.43433 ns (at most 2) |
| sf | rail_settling | met | 229.002 ps (at least 100) |
| sf | swing_typical | missed | 1.18374 V (at least 1.2) |
| sf | rail_bounce | met | 3.53755 % (at most 5) |
| sf | device_stress | met | 1.67086 V (at most 1.98) |
| sf | gated_drive | met | 4.50924e-05 % (at most 10) |
| sf | cascode_stress | met | 3.5627 V (at most 5) |
| sf | supply_dip | met | 5.67449 % (at most 10) |
| sf | supply_overshoot | met | 3.61008 % (at most 5) |
| ss_cap_low | swing | missed | 0.642716 V (at least 0.8) |
| ss_cap_low | band_low | met | 3.51151 GHz (at least 3.1) |
| ss_cap_low | band_high | missed | 5.03562 GHz (at most 5) |
| ss_cap_low | band_width | met | 1.46691 GHz (at least 0.5) |
| ss_cap_low | energy | met | 48.01 pJ (at most 80) |
| ss_cap_low | delay | met | 1.63019 ns (at most 2) |
| ss_cap_low | rail_settling | met | 223.616 ps (at least 100) |
| ss_cap_low | swing_typical | missed | 0.642716 V (at least 1.2) |
| ss_cap_low | rail_bounce | met | 3.22562 % (at most 5) |
| ss_cap_low | device_stress | met | 1.55243 V (at most 1.98) |
| ss_cap_low | gated_drive | met | 3.30856e-05 % (at most 10) |
| ss_cap_low | cascode_stress | met | 2.98592 V (at most 5) |
| ss_cap_low | supply_dip | met | 4.96209 % (at most 10) |
| ss_cap_low | supply_overshoot | met | 3.29887 % (at most 5) |
| ff_cap_high | sleep_current | met | 0.0358993 uA (at most 1) |
| ff_low_hot | sleep_current | met | 0.0131687 uA (at most 1) |
| fs | sleep_current | met | 0.0240937 uA (at most 1) |
| sf | sleep_current | met | 0.0173439 uA (at most 1) |
| ss_cap_low | sleep_current | met | 0.0220037 uA (at most 1) |

## Figures

| corner | bench | figures |
|---|---|---|
| ff_cap_high | filter | f_low=3.3346e+09, f_high=4.8252e+09, gd0=6.6606e-10, z0=17.323, y0=0.087756, zt_peak_ohm=17.47, zt_peak_ghz=4.062, zt_centre_ohm=17.323, loss_db=9.2072, f_low_ghz=3.3346, f_high_ghz=4.8252, group_delay_ns=0.66606, drain_cap_pf=3.4917 |
| ff_low_hot | filter | f_low=3.6674e+09, f_high=5.3222e+09, gd0=6.8495e-10, z0=13.543, y0=0.08829, zt_peak_ohm=17.035, zt_peak_ghz=4.268, zt_centre_ohm=13.543, loss_db=11.345, f_low_ghz=3.6674, f_high_ghz=5.3222, group_delay_ns=0.68495, drain_cap_pf=3.5129 |
| fs | filter | f_low=3.4687e+09, f_high=5.1094e+09, gd0=6.4524e-10, z0=14.774, y0=0.087744, zt_peak_ohm=15.574, zt_peak_ghz=4.174, zt_centre_ohm=14.774, loss_db=10.59, f_low_ghz=3.4687, f_high_ghz=5.1094, group_delay_ns=0.64524, drain_cap_pf=3.4912 |
| sf | filter | f_low=3.5259e+09, f_high=5.0672e+09, gd0=6.7712e-10, z0=16.646, y0=0.084135, zt_peak_ohm=18.259, zt_peak_ghz=4.214, zt_centre_ohm=16.646, loss_db=9.5534, f_low_ghz=3.5259, f_high_ghz=5.0671, group_delay_ns=0.67712, drain_cap_pf=3.3476 |
| ss_cap_low | filter | f_low=3.6647e+09, f_high=5.4011e+09, gd0=6.2411e-10, z0=11.795, y0=0.084745, zt_peak_ohm=15.625, zt_peak_ghz=4.346, zt_centre_ohm=11.795, loss_db=12.545, f_low_ghz=3.6647, f_high_ghz=5.4011, group_delay_ns=0.62411, drain_cap_pf=3.3719 |
| ff_cap_high | pulse | vpp=1.2523, band_low_ghz=3.1245, band_high_ghz=4.4418, band_width_ghz=1.2949, energy_pj=87.012, delay_ns=1.4822, rail_margin_ps=237.45, rail_bounce_pct=3.9579, drain_peak_v=3.9191, stress_peak_v=1.8933, cascode_peak_v=3.9191, drvg_early_pct=8.6579e-05, supply_dip_pct=6.3052, supply_overshoot_pct=3.9967, nandb_width_ps=98.892, drvg_width_ps=92.606, sleep_ua=0.12587 |
| ff_low_hot | pulse | vpp=0.0020506, band_low_ghz=3.5272, band_high_ghz=5.0209, band_width_ghz=1.3897, energy_pj=13.421, delay_ns=1.4734, rail_margin_ps=133.32, rail_bounce_pct=3.9942, drain_peak_v=1.6338, stress_peak_v=1.5057, cascode_peak_v=1.6338, drvg_early_pct=5.2896e-05, supply_dip_pct=1.1467, supply_overshoot_pct=0.83685, nandb_width_ps=123.57, drvg_width_ps=69.947, sleep_ua=0.11384 |
| fs | pulse | vpp=1.0801, band_low_ghz=3.3154, band_high_ghz=4.7328, band_width_ghz=1.4048, energy_pj=67.534, delay_ns=1.3681, rail_margin_ps=206.81, rail_bounce_pct=3.7213, drain_peak_v=3.4815, stress_peak_v=1.8186, cascode_peak_v=3.4815, drvg_early_pct=8.2616e-05, supply_dip_pct=5.7781, supply_overshoot_pct=3.739, nandb_width_ps=120.12, drvg_width_ps=114.22, sleep_ua=0.13188 |
| sf | pulse | vpp=1.1837, band_low_ghz=3.3163, band_high_ghz=4.6402, band_width_ghz=1.3148, energy_pj=65.271, delay_ns=1.4343, rail_margin_ps=229, rail_bounce_pct=3.5375, drain_peak_v=3.5627, stress_peak_v=1.6709, cascode_peak_v=3.5627, drvg_early_pct=4.5092e-05, supply_dip_pct=5.6745, supply_overshoot_pct=3.6101, nandb_width_ps=133.69, drvg_width_ps=98.169, sleep_ua=0.097107 |
| ss_cap_low | pulse | vpp=0.64272, band_low_ghz=3.5115, band_high_ghz=5.0356, band_width_ghz=1.4669, energy_pj=48.01, delay_ns=1.6302, rail_margin_ps=223.62, rail_bounce_pct=3.2256, drain_peak_v=2.9859, stress_peak_v=1.5524, cascode_peak_v=2.9859, drvg_early_pct=3.3086e-05, supply_dip_pct=4.9621, supply_overshoot_pct=3.2989, nandb_width_ps=182.98, drvg_width_ps=134.44, sleep_ua=0.12541 |
| ff_cap_high | sleep | current_ua=0.035899 |
| ff_low_hot | sleep | current_ua=0.013169 |
| fs | sleep | current_ua=0.024094 |
| sf | sleep | current_ua=0.017344 |
| ss_cap_low | sleep | current_ua=0.022004 |
