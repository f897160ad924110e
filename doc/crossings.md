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
| ff_cap_high | drive_height | met | 101.139 % (at least 97) |
| ff_cap_high | switch_drain_source | met | 1.78704 V (at most 1.9) |
| ff_cap_high | switch_drain_gate | met | 1.80861 V (at most 1.9) |
| ff_low_hot | drive_height | met | 101.98 % (at least 97) |
| ff_low_hot | switch_drain_source | met | 1.4868 V (at most 1.9) |
| ff_low_hot | switch_drain_gate | met | 1.51426 V (at most 1.9) |
| fs | drive_height | met | 104.643 % (at least 97) |
| fs | switch_drain_source | met | 1.52943 V (at most 1.9) |
| fs | switch_drain_gate | met | 1.58579 V (at most 1.9) |
| sf | drive_height | met | 102.828 % (at least 97) |
| sf | switch_drain_source | met | 1.61733 V (at most 1.9) |
| sf | switch_drain_gate | met | 1.65777 V (at most 1.9) |
| ss_cap_low | drive_height | met | 104.935 % (at least 97) |
| ss_cap_low | switch_drain_source | met | 1.36184 V (at most 1.9) |
| ss_cap_low | switch_drain_gate | met | 1.45266 V (at most 1.9) |
| ff_cap_high | swing | met | 1.23765 V (at least 0.8) |
| ff_cap_high | band_low | met | 3.14513 GHz (at least 3.1) |
| ff_cap_high | band_high | met | 4.58211 GHz (at most 5) |
| ff_cap_high | band_width | met | 1.42412 GHz (at least 0.5) |
| ff_cap_high | energy | missed | 88.5822 pJ (at most 80) |
| ff_cap_high | delay | met | 1.33825 ns (at most 2) |
| ff_cap_high | rail_settling | met | 232.051 ps (at least 100) |
| ff_cap_high | swing_typical | met | 1.23765 V (at least 1.2) |
| ff_cap_high | rail_bounce | met | 3.73782 % (at most 5) |
| ff_cap_high | device_stress | met | 1.94606 V (at most 1.98) |
| ff_cap_high | gated_drive | met | 3.94004e-05 % (at most 10) |
| ff_cap_high | cascode_stress | met | 3.85987 V (at most 5) |
| ff_cap_high | supply_dip | met | 5.50397 % (at most 10) |
| ff_cap_high | supply_overshoot | met | 3.62877 % (at most 5) |
| ff_cap_high | energy_target | missed | 88.5822 pJ (at most 76) |
| ff_low_hot | swing | met | 0.954131 V (at least 0.8) |
| ff_low_hot | band_low | met | 3.46936 GHz (at least 3.1) |
| ff_low_hot | band_high | met | 4.90938 GHz (at most 5) |
| ff_low_hot | band_width | met | 1.41646 GHz (at least 0.5) |
| ff_low_hot | energy | met | 58.1623 pJ (at most 80) |
| ff_low_hot | delay | met | 1.3792 ns (at most 2) |
| ff_low_hot | rail_settling | met | 147.728 ps (at least 100) |
| ff_low_hot | swing_typical | missed | 0.954131 V (at least 1.2) |
| ff_low_hot | rail_bounce | met | 3.75865 % (at most 5) |
| ff_low_hot | device_stress | met | 1.6134 V (at most 1.98) |
| ff_low_hot | gated_drive | met | -3.64325e-05 % (at most 10) |
| ff_low_hot | cascode_stress | met | 3.11266 V (at most 5) |
| ff_low_hot | supply_dip | met | 5.21349 % (at most 10) |
| ff_low_hot | supply_overshoot | met | 3.71755 % (at most 5) |
| ff_low_hot | energy_target | met | 58.1623 pJ (at most 76) |
| fs | swing | met | 1.10536 V (at least 0.8) |
| fs | band_low | met | 3.3051 GHz (at least 3.1) |
| fs | band_high | met | 4.81819 GHz (at most 5) |
| fs | band_width | met | 1.50769 GHz (at least 0.5) |
| fs | energy | met | 72.7837 pJ (at most 80) |
| fs | delay | met | 1.35962 ns (at most 2) |
| fs | rail_settling | met | 198.876 ps (at least 100) |
| fs | swing_typical | missed | 1.10536 V (at least 1.2) |
| fs | rail_bounce | met | 3.5011 % (at most 5) |
| fs | device_stress | met | 1.82047 V (at most 1.98) |
| fs | gated_drive | met | 1.24172e-05 % (at most 10) |
| fs | cascode_stress | met | 3.45217 V (at most 5) |
| fs | supply_dip | met | 5.33285 % (at most 10) |
| fs | supply_overshoot | met | 3.71437 % (at most 5) |
| fs | energy_target | met | 72.7837 pJ (at most 76) |
| sf | swing | met | 1.34633 V (at least 0.8) |
| sf | band_low | met | 3.29458 GHz (at least 3.1) |
| sf | band_high | met | 4.67337 GHz (at most 5) |
| sf | band_width | met | 1.37518 GHz (at least 0.5) |
| sf | energy | missed | 80.8253 pJ (at most 80) |
| sf | delay | met | 1.43969 ns (at most 2) |
| sf | rail_settling | met | 221.63 ps (at least 100) |
| sf | swing_typical | met | 1.34633 V (at least 1.2) |
| sf | rail_bounce | met | 3.56887 % (at most 5) |
| sf | device_stress | met | 1.78131 V (at most 1.98) |
| sf | gated_drive | met | 1.86622e-05 % (at most 10) |
| sf | cascode_stress | met | 3.80081 V (at most 5) |
| sf | supply_dip | met | 6.08057 % (at most 10) |
| sf | supply_overshoot | met | 4.22689 % (at most 5) |
| sf | energy_target | missed | 80.8253 pJ (at most 76) |
| ss_cap_low | swing | met | 0.966046 V (at least 0.8) |
| ss_cap_low | band_low | met | 3.47334 GHz (at least 3.1) |
| ss_cap_low | band_high | met | 4.99045 GHz (at most 5) |
| ss_cap_low | band_width | met | 1.50534 GHz (at least 0.5) |
| ss_cap_low | energy | met | 60.5577 pJ (at most 80) |
| ss_cap_low | delay | met | 1.61518 ns (at most 2) |
| ss_cap_low | rail_settling | met | 219.22 ps (at least 100) |
| ss_cap_low | swing_typical | missed | 0.966046 V (at least 1.2) |
| ss_cap_low | rail_bounce | met | 3.14054 % (at most 5) |
| ss_cap_low | device_stress | met | 1.6481 V (at most 1.98) |
| ss_cap_low | gated_drive | met | 1.87235e-05 % (at most 10) |
| ss_cap_low | cascode_stress | met | 3.07532 V (at most 5) |
| ss_cap_low | supply_dip | met | 5.39471 % (at most 10) |
| ss_cap_low | supply_overshoot | met | 3.9007 % (at most 5) |
| ss_cap_low | energy_target | met | 60.5577 pJ (at most 76) |
| ff_cap_high | sleep_current | met | 0.0928547 uA (at most 1) |
| ff_low_hot | sleep_current | met | 0.0636166 uA (at most 1) |
| fs | sleep_current | met | 0.0266728 uA (at most 1) |
| sf | sleep_current | met | 0.0187903 uA (at most 1) |
| ss_cap_low | sleep_current | met | 0.0232172 uA (at most 1) |

## Drive chain

From the one-pulse testbench. The DRVG peak is a share of the internal supply at the peak's instant.

| corner | DRVG peak (%) | DRVG width (ps) | NANDB width (ps) | switch drain-source (V) | switch drain-gate (V) | swing (Vpp) |
|---|---|---|---|---|---|---|
| ff_cap_high | 101.14 | 88.032 | 87.091 | 1.787 | 1.8086 | 1.2393 |
| ff_low_hot | 101.98 | 113.33 | 111.47 | 1.4868 | 1.5143 | 0.95533 |
| fs | 104.64 | 119.17 | 111.07 | 1.5294 | 1.5858 | 1.1036 |
| sf | 102.83 | 119 | 129.95 | 1.6173 | 1.6578 | 1.3523 |
| ss_cap_low | 104.94 | 157.39 | 173.31 | 1.3618 | 1.4527 | 0.97492 |

## Figures

| corner | bench | figures |
|---|---|---|
| ff_cap_high | filter | f_low=3.2348e+09, f_high=4.7939e+09, gd0=6.0734e-10, z0=15.49, y0=0.11697, zt_peak_ohm=16.314, zt_peak_ghz=4.146, zt_centre_ohm=15.49, loss_db=10.178, f_low_ghz=3.2348, f_high_ghz=4.7939, group_delay_ns=0.60734, drain_cap_pf=4.6541 |
| ff_low_hot | filter | f_low=3.5526e+09, f_high=5.1291e+09, gd0=6.574e-10, z0=15.267, y0=0.11748, zt_peak_ohm=17.403, zt_peak_ghz=4.278, zt_centre_ohm=15.267, loss_db=10.304, f_low_ghz=3.5526, f_high_ghz=5.1291, group_delay_ns=0.6574, drain_cap_pf=4.6744 |
| fs | filter | f_low=3.3535e+09, f_high=5.0117e+09, gd0=5.7695e-10, z0=14.027, y0=0.11652, zt_peak_ohm=14.848, zt_peak_ghz=4.2, zt_centre_ohm=14.027, loss_db=11.04, f_low_ghz=3.3535, f_high_ghz=5.0117, group_delay_ns=0.57695, drain_cap_pf=4.6363 |
| sf | filter | f_low=3.4158e+09, f_high=4.9758e+09, gd0=5.7965e-10, z0=15.434, y0=0.11319, zt_peak_ohm=17.589, zt_peak_ghz=4.274, zt_centre_ohm=15.434, loss_db=10.21, f_low_ghz=3.4158, f_high_ghz=4.9758, group_delay_ns=0.57965, drain_cap_pf=4.5035 |
| ss_cap_low | filter | f_low=3.5404e+09, f_high=5.2198e+09, gd0=6.1705e-10, z0=13.404, y0=0.11345, zt_peak_ohm=15.59, zt_peak_ghz=4.324, zt_centre_ohm=13.404, loss_db=11.435, f_low_ghz=3.5404, f_high_ghz=5.2198, group_delay_ns=0.61705, drain_cap_pf=4.5138 |
| ff_cap_high | one_pulse | vpp=1.2393, band_low_ghz=3.1628, band_high_ghz=4.6101, energy_pj=88.219, nandb_width_ps=87.091, drvg_width_ps=88.032, drvg_peak_pct=101.14, switch_ds_v=1.787, switch_dg_v=1.8086 |
| ff_low_hot | one_pulse | vpp=0.95533, band_low_ghz=3.4917, band_high_ghz=4.942, energy_pj=56.713, nandb_width_ps=111.47, drvg_width_ps=113.33, drvg_peak_pct=101.98, switch_ds_v=1.4868, switch_dg_v=1.5143 |
| fs | one_pulse | vpp=1.1036, band_low_ghz=3.32, band_high_ghz=4.8536, energy_pj=72.895, nandb_width_ps=111.07, drvg_width_ps=119.17, drvg_peak_pct=104.64, switch_ds_v=1.5294, switch_dg_v=1.5858 |
| sf | one_pulse | vpp=1.3523, band_low_ghz=3.3069, band_high_ghz=4.7017, energy_pj=81.116, nandb_width_ps=129.95, drvg_width_ps=119, drvg_peak_pct=102.83, switch_ds_v=1.6173, switch_dg_v=1.6578 |
| ss_cap_low | one_pulse | vpp=0.97492, band_low_ghz=3.4901, band_high_ghz=5.0249, energy_pj=60.513, nandb_width_ps=173.31, drvg_width_ps=157.39, drvg_peak_pct=104.94, switch_ds_v=1.3618, switch_dg_v=1.4527 |
| ff_cap_high | pulse | vpp=1.2376, band_low_ghz=3.1451, band_high_ghz=4.5821, band_width_ghz=1.4241, energy_pj=88.582, delay_ns=1.3382, rail_margin_ps=232.05, rail_bounce_pct=3.7378, drain_peak_v=3.8599, stress_peak_v=1.9461, cascode_peak_v=3.8599, drvg_early_pct=3.94e-05, supply_dip_pct=5.504, supply_overshoot_pct=3.6288, nandb_width_ps=88.823, drvg_width_ps=89.942, sleep_ua=0.193 |
| ff_low_hot | pulse | vpp=0.95413, band_low_ghz=3.4694, band_high_ghz=4.9094, band_width_ghz=1.4165, energy_pj=58.162, delay_ns=1.3792, rail_margin_ps=147.73, rail_bounce_pct=3.7586, drain_peak_v=3.1127, stress_peak_v=1.6134, cascode_peak_v=3.1127, drvg_early_pct=-3.6433e-05, supply_dip_pct=5.2135, supply_overshoot_pct=3.7176, nandb_width_ps=115.47, drvg_width_ps=118.97, sleep_ua=0.16724 |
| fs | pulse | vpp=1.1054, band_low_ghz=3.3051, band_high_ghz=4.8182, band_width_ghz=1.5077, energy_pj=72.784, delay_ns=1.3596, rail_margin_ps=198.88, rail_bounce_pct=3.5011, drain_peak_v=3.4522, stress_peak_v=1.8205, cascode_peak_v=3.4522, drvg_early_pct=1.2417e-05, supply_dip_pct=5.3328, supply_overshoot_pct=3.7144, nandb_width_ps=111.23, drvg_width_ps=119.12, sleep_ua=0.14028 |
| sf | pulse | vpp=1.3463, band_low_ghz=3.2946, band_high_ghz=4.6734, band_width_ghz=1.3752, energy_pj=80.825, delay_ns=1.4397, rail_margin_ps=221.63, rail_bounce_pct=3.5689, drain_peak_v=3.8008, stress_peak_v=1.7813, cascode_peak_v=3.8008, drvg_early_pct=1.8662e-05, supply_dip_pct=6.0806, supply_overshoot_pct=4.2269, nandb_width_ps=130.05, drvg_width_ps=118.92, sleep_ua=0.10465 |
| ss_cap_low | pulse | vpp=0.96605, band_low_ghz=3.4733, band_high_ghz=4.9905, band_width_ghz=1.5053, energy_pj=60.558, delay_ns=1.6152, rail_margin_ps=219.22, rail_bounce_pct=3.1405, drain_peak_v=3.0753, stress_peak_v=1.6481, cascode_peak_v=3.0753, drvg_early_pct=1.8724e-05, supply_dip_pct=5.3947, supply_overshoot_pct=3.9007, nandb_width_ps=173.56, drvg_width_ps=157.32, sleep_ua=0.1305 |
| ff_cap_high | sleep | current_ua=0.092855 |
| ff_low_hot | sleep | current_ua=0.063617 |
| fs | sleep | current_ua=0.026673 |
| sf | sleep | current_ua=0.01879 |
| ss_cap_low | sleep | current_ua=0.023217 |
